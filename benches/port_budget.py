"""port_budget bench: the port side's shunt capacitance at the kept code against the loss optimum."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wendle_meas import raw
from wendle_meas.figures import print_figure
import model
import rf
import rfcore
from rfcore import F0, VPUMP_BENCH

OMEGA = 2 * math.pi * F0
# extra capacitance on TX, from well below to well above the kept total
EXTRA_FF = np.arange(-400, 401, 25)
LOSSLESS_FF = 1e15 / (OMEGA * 50)


def element_capacitances(corner, code):
    """Trim bank at the kept code and the off switch at F0, each on its own probe."""
    elements, wells, _ = model.core_elements()
    switch_magic, bank_magic = model.magic_values(corner)
    lines = [f"* port-side elements at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f"vdd vdd 0 {corner.vdd}"]
    lines += model.bank_lines(code, wells, bank_magic, corner.vdd, VPUMP_BENCH)
    lines += model.switch_lines("off", wells, switch_magic, corner.vdd, 0, False)
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"option temp={corner.temp}",
              f"ac lin 1 {F0} {F0}", f"write elements.raw i(vp_trim{code}) i(vp_off)",
              ".endc", ".end", ""]
    rfcore.run_ngspice(corner.folder, "elements", "\n".join(lines))
    data = raw.read_raw(corner.folder / "elements.raw")
    plate = elements.get("cbint")
    if plate is None:
        raise SystemExit("rf_core holds no cbint, the bottom plate of Cin")
    return {"trim bank": -complex(data[f"i(vp_trim{code})"][0]).imag / OMEGA * 1e15,
            "off switch": -complex(data["i(vp_off)"][0]).imag / OMEGA * 1e15,
            "Cin bottom plate": rfcore_value(plate[3]) * 1e15}


def rfcore_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)


def loss_sweep(corner, tx_code, rx_code):
    """TX to ANT loss at F0 with an extra capacitor on TX stepped over EXTRA_FF."""
    steps = [f"option temp={corner.temp}"] + rfcore.control_alters(corner.vdd, "tx", tx_code, rx_code)
    steps += rfcore.excite("TX") + ["op"]
    for index, extra in enumerate(EXTRA_FF):
        steps += [f"alter cextra={extra * 1e-15:.6g}", f"ac lin 1 {F0} {F0}",
                  f"write extra_{index}.raw v(ant)"]
    deck = rfcore.core_deck(f"port budget at {corner.name}", corner, "\n".join(steps), vdd=corner.vdd,
                            extra=rfcore.port_sources() + "\ncextra tx 0 0")
    rfcore.run_ngspice(corner.folder, "sweep", deck)
    return np.array([rfcore.loss_db(raw.read_raw(corner.folder / f"extra_{index}.raw")["v(ant)"][0])
                     for index in range(len(EXTRA_FF))])


def main():
    corner = rfcore.Corner()
    kept = rf.trim_search(corner)
    parts = element_capacitances(corner, kept["tx"])
    total = sum(parts.values())
    losses = loss_sweep(corner, kept["tx"], kept["rx"])

    # parabola through the least point and its neighbours
    best = int(np.argmin(losses))
    if best in (0, len(losses) - 1):
        raise SystemExit(f"the loss is least at the end of the sweep, {EXTRA_FF[best]} fF extra")
    a, b, _ = np.polyfit(EXTRA_FF[best - 1:best + 2], losses[best - 1:best + 2], 2)
    optimum = -b / (2 * a)

    print_figure("trim_tx_code", kept["tx"])
    for name, value in parts.items():
        print(f"{name}: {value:.1f} fF")
    print_figure("port_total_ff", total)
    print_figure("optimum_total_ff", total + optimum)
    print_figure("lossless_ff", LOSSLESS_FF)
    print_figure("loss_kept_db", losses[list(EXTRA_FF).index(0)])
    print_figure("loss_optimum_db", float(np.polyval((a, b, _), optimum)))
    for extra, loss in zip(EXTRA_FF, losses):
        print(f"total {total + extra:.0f} fF: loss {loss:.4f} dB")


if __name__ == "__main__":
    main()
