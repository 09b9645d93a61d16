"""18 dBm stress held for 1.5 us, long enough for the bias islands to rectify; run outside CI."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wendle_meas import transient
from wendle_meas.figures import print_figure
import rf
import rfcore
import stress
from rfcore import F0

STOP = 1.5e-6
P_DBM = 18.0
VPUMP = 5.25


def main():
    corner = rfcore.Corner()
    code = rf.trim_search(corner)["tx"]
    print_figure("trim_tx_code", code)
    source = f"sin(0 {transient.available_power_to_emf(P_DBM)} {F0} 0)"
    extra = rfcore.port_sources("TX", tran=source)
    listing = rfcore.core_deck("long stress listing", corner, "\n".join(["listing e", "tran 2p 20p"]),
                               vdd=corner.vdd, vpump=VPUMP, tx_code=code, mode="tx", extra=extra)
    pairs, _ = stress.device_pairs(rfcore.run_ngspice(corner.folder, "listing", listing))

    # maxima are taken inside ngspice; a raw file of every node over 1.5 us would be gigabytes
    steps = [f"option temp={corner.temp}", f"tran 2p {STOP} 0 8p"]
    steps += stress.maxima_commands(pairs, "pair")
    steps += [f"meas tran ant_pp pp v(ant) from={STOP - 10 / F0} to={STOP}", 'echo "ant_pp $&ant_pp"']
    deck = rfcore.core_deck("18 dBm for 1.5 us", corner, "\n".join(steps), vdd=corner.vdd,
                            vpump=VPUMP, tx_code=code, mode="tx", extra=extra)
    log = rfcore.run_ngspice(corner.folder, "long", deck)
    maxima = stress.read_maxima(log, "pair", len(pairs))
    worst = max(maxima, key=maxima.get)
    print(f"largest pair: {worst[0]} to {worst[1]}")
    print_figure("vmax_v", maxima[worst])
    swing = [line.split()[1] for line in log.splitlines()
             if line.startswith("ant_pp ") and len(line.split()) == 2]
    if len(swing) != 1:
        raise SystemExit("the ANT swing was not measured")
    print_figure("pout_dbm", transient.power_dbm(float(swing[0]) / 2))


if __name__ == "__main__":
    main()
