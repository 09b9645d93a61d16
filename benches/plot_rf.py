"""Plot of the rf bench's trimmed S-parameters at one corner."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wendle_meas import raw, sparams
from rfcore import EMF, PORTS


def network(folder, mode):
    runs = []
    for port in PORTS:
        data = raw.read_raw(Path(folder) / f"trimmed_{mode}_{port.lower()}.raw")
        runs.append({p: data[f"v({p.lower()})"] for p in PORTS})
    freq = raw.read_raw(Path(folder) / f"trimmed_{mode}_tx.raw")["frequency"].real
    return sparams.network_from_excitations(freq, runs, list(PORTS), EMF)


def main(folder, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, mode, through in ((axes[0], "tx", (1, 0)), (axes[1], "rx", (2, 1))):
        ntw = network(folder, mode)
        f = ntw.f / 1e9
        axis.plot(f, 20 * np.log10(abs(ntw.s[:, through[0], through[1]])), label="through")
        axis.plot(f, 20 * np.log10(abs(ntw.s[:, 1, 1])), label="ANT match")
        if mode == "tx":
            axis.plot(f, 20 * np.log10(abs(ntw.s[:, 2, 0])), label="TX to RX")
        axis.set_title("transmit" if mode == "tx" else "receive", fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Trimmed S-parameters, drawn core extracted ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_rf.py RF_RUN_FOLDER OUT.png RUN_NAME")
    main(*sys.argv[1:])
