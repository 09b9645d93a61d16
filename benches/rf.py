"""rf bench: trim search at 3.3 V and 27 C of the corner's process, then S-parameters at the corner."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))


from wendle_meas import raw, sparams
from wendle_meas.figures import print_figure
import rfcore
from rfcore import BAND, EMF, F0, PORTS

MODES = {"tx": ("ANT", "TX"), "rx": ("RX", "ANT")}
# in receive the trim search drives RX and reads ANT, which reciprocity makes ANT to RX
TRIM_DRIVE = {"tx": ("TX", "ANT"), "rx": ("RX", "ANT")}


def trim_search(corner):
    steps = [f"option temp={rfcore.TRIM_TEMP}"]
    for mode in MODES:
        driven, read = TRIM_DRIVE[mode]
        steps += rfcore.excite(driven)
        for code in range(8):
            codes = (code, rfcore.UNTRIMMED_CODE) if mode == "tx" else (rfcore.UNTRIMMED_CODE, code)
            steps += rfcore.control_alters(rfcore.TRIM_VDD, mode, *codes)
            steps += ["op", f"ac lin 1 {F0} {F0}", f"write trim_{mode}_{code}.raw v({read.lower()})"]
    deck = rfcore.core_deck("rf trim search", corner, "\n".join(steps), vdd=rfcore.TRIM_VDD,
                            extra=rfcore.port_sources())
    rfcore.run_ngspice(corner.folder, "trim", deck)
    losses = trim_losses(corner.folder)
    return {mode: min(range(8), key=lambda code: losses[mode][code]) for mode in MODES}


def trim_losses(folder):
    """Insertion loss of each trim code in both modes, from the trim search's runs in folder."""
    losses = {}
    for mode, (_, read) in TRIM_DRIVE.items():
        losses[mode] = [rfcore.loss_db(raw.read_raw(Path(folder) / f"trim_{mode}_{code}.raw")
                                       [f"v({read.lower()})"][0]) for code in range(8)]
    return losses


def measure(corner, tx_code, rx_code, tag):
    points = int(round((BAND[1] - BAND[0]) / 5e6)) + 1
    steps = [f"option temp={corner.temp}"]
    for mode in MODES:
        steps += rfcore.control_alters(corner.vdd, mode, tx_code, rx_code)
        steps.append("op")
        for port in PORTS:
            steps += rfcore.excite(port)
            steps += [f"ac lin {points} {BAND[0]} {BAND[1]}",
                      f"write {tag}_{mode}_{port.lower()}.raw v(tx) v(ant) v(rx)"]
    deck = rfcore.core_deck(f"rf at {corner.name}", corner, "\n".join(steps), vdd=corner.vdd,
                            extra=rfcore.port_sources())
    rfcore.run_ngspice(corner.folder, tag, deck)
    networks = {}
    for mode in MODES:
        runs = []
        for port in PORTS:
            data = raw.read_raw(corner.folder / f"{tag}_{mode}_{port.lower()}.raw")
            runs.append({p: data[f"v({p.lower()})"] for p in PORTS})
        freq = raw.read_raw(corner.folder / f"{tag}_{mode}_tx.raw")["frequency"].real
        networks[mode] = sparams.network_from_excitations(freq, runs, list(PORTS), EMF)
    return networks


def report(networks, suffix):
    tx, rx = networks["tx"], networks["rx"]
    print_figure(f"il_tx{suffix}_db", sparams.transmission_db(tx, "ANT", "TX", F0))
    print_figure(f"il_rx{suffix}_db", sparams.transmission_db(rx, "RX", "ANT", F0))
    print_figure(f"iso{suffix}_db", sparams.worst_transmission_db(tx, "RX", "TX", BAND))
    print_figure(f"rl_ant_tx{suffix}_db", sparams.worst_return_loss_db(tx, "ANT", BAND))
    print_figure(f"rl_ant_rx{suffix}_db", sparams.worst_return_loss_db(rx, "ANT", BAND))


def main():
    corner = rfcore.Corner()
    kept = trim_search(corner)
    print_figure("trim_tx_code", kept["tx"])
    print_figure("trim_rx_code", kept["rx"])
    report(measure(corner, kept["tx"], kept["rx"], "trimmed"), "")
    untrimmed = rfcore.UNTRIMMED_CODE
    report(measure(corner, untrimmed, untrimmed, "untrimmed"), "_untrimmed")


if __name__ == "__main__":
    main()
