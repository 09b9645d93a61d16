"""Datasheet curves from a sign-off run: loss against trim code, VPUMP start-up, output power."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wendle_meas import raw
from rf import trim_losses

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
POINT = re.compile(r"^at ([-\d.]+) dBm: out ([-\d.]+) dBm, largest pair ([\d.]+) V")


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run of {bench} at {corner} under {out}")
    return folder


def trim_curves(out, plots, run):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    losses = {corner: trim_losses(run_folder(out, "rf", corner)) for corner in CORNERS}
    for axis, mode in zip(axes, ("tx", "rx")):
        for corner in CORNERS:
            axis.plot(range(8), losses[corner][mode], marker="o", markersize=3, label=corner)
        axis.set_title("TRIM_TX in transmit" if mode == "tx" else "TRIM_RX in receive", fontsize=9)
        axis.set_xlabel("trim code")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("insertion loss at 2.45 GHz (dB)")
    figure.suptitle(f"Trim search at 3.3 V and 27 C, drawn core extracted ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(plots) / "trim_loss.png", dpi=90)


def startup_curve(out, plots, run):
    data = raw.read_raw(run_folder(out, "startup", "tt") / "regulation.raw")
    t = data["time"].real * 1e6
    figure, axis = plt.subplots(figsize=(8, 3.2))
    axis.plot(t, data["v(xip.vpump)"].real, label="VPUMP")
    axis.plot(t, data["v(xip.gtx)"].real, label="TX gate drive", linewidth=0.8)
    axis.plot(t, data["v(xip.grx)"].real, label="RX gate drive", linewidth=0.8)
    axis.plot(t, data["v(ready)"].real, label="READY", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Start-up at tt, drawn core extracted ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(plots) / "startup_tt.png", dpi=90)


def power_curve(out, plots, run):
    log = run_folder(out, "compression", "tt") / "command.log"
    points = [POINT.match(line) for line in log.read_text().splitlines()]
    points = [(float(m.group(1)), float(m.group(2)), float(m.group(3))) for m in points if m]
    if len(points) < 3:
        raise SystemExit(f"{log}: found {len(points)} output power lines")
    p_in = [p[0] for p in points]
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(p_in, [p[1] for p in points], marker="o", label="ANT output")
    axis.plot(p_in, [p - points[0][0] + points[0][1] for p in p_in], linestyle="--",
              linewidth=0.8, label="linear")
    axis.set_xlabel("available power at TX (dBm)")
    axis.set_ylabel("power at ANT (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Transmit at tt, VPUMP 4.80 V ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(plots) / "power_tt.png", dpi=90)


def main(out, plots, run):
    Path(plots).mkdir(parents=True, exist_ok=True)
    trim_curves(out, plots, run)
    startup_curve(out, plots, run)
    power_curve(out, plots, run)
    print(f"wrote trim_loss.png, startup_tt.png and power_tt.png in {plots}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_datasheet.py SIGNOFF_OUT PLOT_FOLDER RUN_NAME")
    main(*sys.argv[1:])
