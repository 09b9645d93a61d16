"""Writes the datasheet's results, untrimmed figures and curves from one sign-off run of tr_switch."""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CORNERS, held, limit, netlists, rows

DATASHEET = Path("doc/datasheet.rst")
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$")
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
)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in record[1:]]
    return lines


def results(out, run):
    values = defaultdict(dict)
    with open(Path(out) / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"]:
                values[record["row"]][record["where"]] = float(record["value"])
    sources = netlists()
    body = []
    for row in rows():
        found = values.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        cells, status = [], "met"
        for corner in CORNERS:
            here = [v for where, v in found.items() if where == corner or where.startswith(corner + " ")]
            if not here:
                applies = corner in row.get("corners", ("tt",) if "samples" in row else CORNERS)
                cells.append("not measured" if applies else "")
                status = "not measured" if applies else status
                continue
            worst = min(here) if "min" in row else max(here)
            cells.append(f"{worst:.4g}" + (f" ({len(here)} runs)" if len(here) > 1 else ""))
            if not held(row, worst) and status == "met":
                status = "missed"
        if row.get("stretch"):
            status += " (stretch)"
        body.append([row["name"], limit(row)] + cells + [sources.get(bench, "not built"), status])
    lines = [f"Made by ``{run}``. Extracted core means that the bench simulated shunt_switch and "
             "trim_bank as extracted from their layouts, with every other block from its "
             "schematic. A worst figure over samples or over VREF values counts the runs in "
             "parentheses. The trimmed codes are those that the rf bench kept at each corner.", ""]
    return lines + list_table(["Row", "Limit", *CORNERS, "Source", "Status"], body)


def rf_figures(out, corner):
    log = Path(out) / "spec" / "rf" / corner / "command.log"
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def untrimmed(out, run):
    figures = {corner: rf_figures(out, corner) for corner in CORNERS}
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
    text = replace(text, "figures", curves(run))
    DATASHEET.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_tables.py SIGNOFF_OUT RUN_NAME")
    main(*sys.argv[1:])
