"""compression bench: trim, then single-tone transients TX to ANT in transmit from 0 to 24 dBm."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas import raw, transient
from wendle_meas.figures import print_figure
import rf
import rfcore
import stress
from rfcore import F0

POWERS_DBM = (0.0, 6.0, 12.0, 18.0, 24.0)
STRESS_DBM = 18.0
# VPUMP can sit near 5.25 V in silicon (VREF +2 %, comparator offset, ripple), so the
# stress run is repeated there; loss and compression stay at the bottom of the window.
VPUMP_STRESS = 5.25
STOP = 15e-9
CYCLES = 10


def deck(corner, code, p_dbm, vpump):
    emf = transient.available_power_to_emf(p_dbm)
    source = f"sin(0 {emf} {F0} 0)"
    steps = [f"option temp={corner.temp}", "listing e",
             f"tran 2p {STOP} 0 8p", "write tran.raw all"]
    body = rfcore.core_deck(f"compression at {p_dbm} dBm", corner, "\n".join(steps), vdd=corner.vdd,
                            vpump=vpump, tx_code=code, rx_code=rfcore.UNTRIMMED_CODE, mode="tx",
                            extra=rfcore.port_sources("TX", tran=source))
    return body


def run_point(corner, code, p_dbm, vpump):
    name = f"tran_{p_dbm:g}dbm_{vpump:g}v"
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    log = rfcore.run_ngspice(folder, "tran", deck(corner, code, p_dbm, vpump))
    data = raw.read_raw(folder / "tran.raw")
    time = data["time"].real
    waves = {key[2:-1] if key.startswith("v(") else key: value.real for key, value in data.items()
             if key not in ("_scale", "time")}
    waves["0"] = np.zeros_like(time)
    pairs, apart = stress.device_pairs(log)
    missing = [pair for pair in pairs + apart if pair[0] not in waves or pair[1] not in waves]
    if missing:
        raise SystemExit(f"{len(missing)} device terminals were not saved, first {missing[0]}")
    vmax, pair = transient.max_pair_voltage(waves, pairs)
    substrate, _ = transient.max_pair_voltage(waves, apart)
    vout = transient.fundamental(time, waves["ant"], F0, CYCLES)
    return transient.power_dbm(abs(vout)), vmax, pair, substrate


def main():
    corner = rfcore.Corner()
    code = rf.trim_search(corner)["tx"]
    print_figure("trim_tx_code", code)
    jobs = [(p, rfcore.VPUMP_BENCH) for p in POWERS_DBM] + [(STRESS_DBM, VPUMP_STRESS)]
    results = [run_point(corner, code, *job) for job in jobs]
    pout = [r[0] for r in results[:len(POWERS_DBM)]]
    print_figure("drop_db", transient.compression(list(POWERS_DBM), pout, STRESS_DBM))
    p1db = transient.p1db(list(POWERS_DBM), pout)
    if p1db is None:
        print(f"p1db not reached up to {POWERS_DBM[-1]:g} dBm; printed as the top of the sweep")
        p1db = POWERS_DBM[-1]
    print_figure("p1db_dbm", p1db)
    stress_low = results[POWERS_DBM.index(STRESS_DBM)]
    stress_high = results[-1]
    print_figure("vmax_480_v", stress_low[1])
    print_figure("vmax_525_v", stress_high[1])
    worst = max(stress_low, stress_high, key=lambda r: r[1])
    print(f"largest pair at {STRESS_DBM:g} dBm: {worst[2][0]} to {worst[2][1]}")
    print_figure("vmax_v", worst[1])
    print_figure("poly_substrate_v", max(stress_low[3], stress_high[3]))
    for p, r in zip(POWERS_DBM, results):
        print(f"at {p:g} dBm: out {r[0]:.3f} dBm, largest pair {r[1]:.3f} V ({r[2][0]}, {r[2][1]})")


if __name__ == "__main__":
    main()
