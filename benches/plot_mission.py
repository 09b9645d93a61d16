"""Plots of the mission run at tt: the sequence and the RF bursts."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from wendle_meas import raw

def main(out, plots, run="signoff sim signoff/tr_switch.toml mission --corner tt"):
    found = sorted(Path(out).glob("spec/mission/tt/mission.raw"))
    if not found:
        raise SystemExit(f"no mission.raw under {out}")
    data = raw.read_raw(found[0])
    t = data["time"].real * 1e6
    wave = {key[2:-1]: value.real for key, value in data.items() if key.startswith("v(")}
    Path(plots).mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    axes[0].plot(t, wave["xip.vpump"], label="VPUMP")
    axes[0].set_ylabel("V")
    axes[1].plot(t, wave["xip.gtx"], label="TX gate drive")
    axes[1].plot(t, wave["xip.grx"], label="RX gate drive")
    axes[1].set_ylabel("V")
    axes[2].plot(t, wave["en"], label="EN")
    axes[2].plot(t, wave["mode_tx"] + 0.05, label="MODE_TX")
    axes[2].plot(t, wave["ready"] + 0.1, label="READY")
    axes[2].set_ylabel("V")
    axes[3].plot(t, wave["ant"], label="ANT", linewidth=0.5)
    axes[3].plot(t, wave["rx"], label="RX", linewidth=0.5)
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper left", fontsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Mission at tt, drawn core extracted ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(plots) / "mission_tt.png", dpi=90)
    print(f"wrote {Path(plots) / 'mission_tt.png'}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_mission.py SIGNOFF_OUT PLOT_FOLDER [RUN_NAME]")
    main(*sys.argv[1:])
