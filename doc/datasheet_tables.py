"""Writes the datasheet's results, untrimmed figures and curves from one sign-off run of tr_switch."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CORNERS, result_rows, rows

DATASHEET = Path("doc/datasheet.rst")
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$")
SAFE_PAIR = re.compile(r"^safe input set by (\S+) to (\S+)$", re.MULTILINE)
UNTRIMMED = (("il_tx", "insertion loss TX to ANT", "dB"), ("il_rx", "insertion loss ANT to RX", "dB"),
             ("iso", "isolation, worst in band", "dB"), ("rl_ant_tx", "ANT return loss, transmit", "dB"),
             ("rl_ant_rx", "ANT return loss, receive", "dB"))
CURVES = (
    ("rf_tt.png", "Trimmed S-parameters at tt in transmit and receive, from the rf bench of {run}."),
    ("trim_loss.png", "Insertion loss at 2.45 GHz against trim code at every corner, at the trim "
                      "condition of 3.3 V and 27 C, from the rf bench's trim search of {run}."),
    ("startup_tt.png", "VPUMP, both gate drives and READY from power-up through regulation at tt, "
                       "from the startup bench of {run}."),
    ("power_tt.png", "Power at ANT against available power at TX in transmit at tt, from the "
                     "compression bench of {run}."),
    ("mission_tt.png", "The whole switch's mission at tt, from the mission bench of {run}."),
    ("shunt_switch_layout.png", "shunt_switch as drawn by make layout, plotted by layout/plot_layout.py."),
    ("trim_bank_layout.png", "trim_bank as drawn by make layout, plotted by layout/plot_layout.py."),
    ("charge_pump_layout.png", "charge_pump as drawn by make layout, plotted by layout/plot_layout.py."),
    ("pump_comparator_layout.png", "pump_comparator as drawn by make layout, plotted by layout/plot_layout.py."),
)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in record[1:]]
    return lines


def results(out, run):
    body = result_rows(Path(out) / "spec" / "values.csv")
    lines = [f"Made by ``{run}``. Extracted core means that the bench simulated the drawn blocks it "
             "holds (shunt_switch, trim_bank, charge_pump, pump_comparator) as extracted from their "
             "layouts, with every other block "
             "from its schematic. A worst figure over samples or over VREF values counts the runs "
             "in parentheses. The trimmed codes are those that the rf bench kept at each corner.",
             ""]
    return lines + list_table(["Row", "Limit", *CORNERS, "Source", "Status"], body)


def bench_log(out, bench, corner, log="command.log"):
    return (Path(out) / "spec" / bench / corner / log).read_text()


def bench_figures(out, bench, corner, log="command.log"):
    found = {}
    for line in bench_log(out, bench, corner, log).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def untrimmed(out, run):
    figures = {corner: bench_figures(out, "rf", corner) for corner in CORNERS}
    body = []
    for key, name, unit in UNTRIMMED:
        cells = []
        for corner in CORNERS:
            trimmed, plain = f"{key}_db", f"{key}_untrimmed_db"
            if trimmed not in figures[corner] or plain not in figures[corner]:
                raise SystemExit(f"rf at {corner}: no {trimmed} or {plain} in its log")
            cells.append(f"{figures[corner][trimmed]:.3f} / {figures[corner][plain]:.3f}")
        body.append([f"{name} ({unit})"] + cells)
    codes = []
    for corner in CORNERS:
        if "trim_tx_code" not in figures[corner] or "trim_rx_code" not in figures[corner]:
            raise SystemExit(f"rf at {corner}: no kept codes in its log")
        codes.append(f"{figures[corner]['trim_tx_code']:.0f}, {figures[corner]['trim_rx_code']:.0f}")
    body.append(["kept codes TRIM_TX, TRIM_RX"] + codes)
    lines = [f"Trimmed and untrimmed (code 4 in both banks) figures of the rf bench, as trimmed / "
             f"untrimmed, from ``{run}``, drawn core extracted.", ""]
    return lines + list_table(["Figure", *CORNERS], body)


def large_signal(out, run):
    body = {"p1db": [], "safe": [], "pair": []}
    for corner in CORNERS:
        figures = bench_figures(out, "compression", corner)
        pair = SAFE_PAIR.search(bench_log(out, "compression", corner))
        if "p1db_dbm" not in figures or "safe_input_dbm" not in figures or pair is None:
            raise SystemExit(f"compression at {corner}: no p1db_dbm, safe_input_dbm or safe-input pair")
        body["p1db"].append(f"{figures['p1db_dbm']:.1f}")
        body["safe"].append(f"{figures['safe_input_dbm']:.1f}")
        body["pair"].append(f"``{pair.group(1)}`` to ``{pair.group(2)}``")
    lines = [f"Input P1dB at VPUMP 4.80 V and the safe input (the available power at which the largest "
             f"pair of any device reaches 5.5 V with VPUMP at 5.25 V) from the compression bench of "
             f"``{run}``, drawn core extracted.", ""]
    return lines + list_table(["Figure", *CORNERS], [["input P1dB (dBm)"] + body["p1db"],
                                                     ["safe input (dBm)"] + body["safe"],
                                                     ["pair that sets it"] + body["pair"]])


def vref_values(figure):
    """The VREF values at which the rows hold a pump figure, as the run folders name them."""
    found = sorted({value for row in rows() if row["figure"] == f"pump.{figure}"
                    for value in row.get("at", {}).get("vref", [])})
    if not found:
        raise SystemExit(f"no row holds pump.{figure} at a VREF value")
    # as signoff run writes them in its run folders' names: as the rows give them (0, not 0.0)
    return [str(value) for value in found]


def pump_figures(out, vref, names):
    cells = {name: [] for name in names}
    for corner in CORNERS:
        figures = bench_figures(out, "pump", f"{corner}_vref_{vref}", "run.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise SystemExit(f"pump at {corner}, VREF {vref} V: no {', '.join(missing)}")
        for name in names:
            cells[name].append(f"{figures[name]:.3f}")
    return cells


def supply_steps(out, run):
    body = []
    for vref in vref_values("step_high_v"):
        cells = pump_figures(out, vref, ("vpump_low_v", "vpump_high_v", "step_low_v", "step_high_v"))
        body += [[f"lowest VPUMP in regulation, VREF {vref} V"] + cells["vpump_low_v"],
                 [f"highest VPUMP in regulation, VREF {vref} V"] + cells["vpump_high_v"],
                 [f"lowest VPUMP through the steps, VREF {vref} V"] + cells["step_low_v"],
                 [f"highest VPUMP through the steps, VREF {vref} V"] + cells["step_high_v"]]
    for vref in vref_values("vpump_over_vdd_v"):
        cells = pump_figures(out, vref, ("vpump_over_vdd_v",))
        body += [[f"lowest VPUMP - VDD over 60 cycles after RUN, VREF {vref} V"] + cells["vpump_over_vdd_v"]]
    lines = [f"VPUMP (V) on the pump bench of ``{run}``, with VDD stepped 0.3 V away in 1 us once the "
             f"loop regulates and back 1 us later (up first from 3.0 and 3.3 V, down first from "
             f"3.6 V), charge pump and comparator extracted.", ""]
    return lines + list_table(["Figure", *CORNERS], body)


def curves(run):
    lines = []
    for name, caption in CURVES:
        if not (Path("doc/plots") / name).is_file():
            raise SystemExit(f"doc/plots/{name} is missing")
        lines += [f".. figure:: plots/{name}", "", "   " + caption.format(run=f"``{run}``"), ""]
    return lines[:-1]


def replace(text, key, lines):
    begin = f".. {key}: generated by doc/datasheet_tables.py, do not edit by hand"
    end = f".. end of {key}"
    start, stop = text.index(begin) + len(begin), text.index(end)
    return text[:start] + "\n\n" + "\n".join(lines) + "\n\n" + text[stop:]


def main(out, run):
    text = DATASHEET.read_text()
    text = replace(text, "results", results(out, run))
    text = replace(text, "untrimmed", untrimmed(out, run))
    text = replace(text, "large signal", large_signal(out, run))
    text = replace(text, "supply steps", supply_steps(out, run))
    text = replace(text, "figures", curves(run))
    DATASHEET.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_tables.py SIGNOFF_OUT RUN_NAME")
    main(*sys.argv[1:])
