"""Writes the figures table of doc/crossings.rst from the logs that crossings/run.sh leaves in build/crossings."""
import re
import sys
from pathlib import Path

CROSSINGS = ("ss_cold_3v6", "ff_hot_3v0", "ff_passives_high", "ss_passives_low", "sf_cold", "fs_cold")
RUNS = (("rf", "rf", "command.log"), ("compression", "compression", "command.log"),
        ("switch_op", "switch_op", "run.log"), ("pump, vref=1.176", "pump_vref1176", "run.log"),
        ("pump, vref=1.224", "pump_vref1224", "run.log"))
LIMITS = {"il_tx_db": "at most 1.8", "il_rx_db": "at most 1.8", "iso_db": "at least 20 (25 stretch)",
          "rl_ant_tx_db": "at least 10", "rl_ant_rx_db": "at least 10", "drop_db": "at most 1.0",
          "p1db_dbm": "at least 23 (stretch)", "vmax_v": "at most 5.5",
          "vpump_low_v": "at least 4.80 *", "vpump_high_v": "at most 5.25 *",
          "step_low_v": "at least 4.80 *", "step_high_v": "at most 5.25 *"}
# measures that only feed other figures, and the searches that the bench's may_fail lists
SKIPPED = {"vdd_final", "vpump_final", "vpump_pp", "vpump_low", "vpump_high", "enter_time", "idd_avg",
           "vmax", "well_forward", "well_forward_ramp", "exit_time", "decision_time", "fall_time",
           "rise_time", "ron", "step_low", "step_high", "headroom"}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
BEGIN = ".. list-table:: Figures at the crossings"
END = "The pump log also prints"


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in SKIPPED:
            found[match.group(1)] = match.group(2)
    return found


def table(out):
    found, names = {}, []
    for label, tag, logname in RUNS:
        for crossing in CROSSINGS:
            logs = sorted((out / f"{crossing}_{tag}" / "spec").glob(f"*/*/{logname}"))
            if len(logs) != 1:
                raise SystemExit(f"{crossing}_{tag}: expected one {logname}, found {len(logs)}")
            for name, value in figures(logs[0]).items():
                if (label, name) not in names:
                    names.append((label, name))
                found[label, name, crossing] = value
    lines = [BEGIN, "   :header-rows: 1", "   :widths: 14 26 18 9 9 9 9 9 9", "",
             "   * - Bench", "     - Figure", "     - Limit"] + [f"     - {c}" for c in CROSSINGS]
    for label, name in names:
        lines += [f"   * - {label}", f"     - ``{name}``", f"     - {LIMITS.get(name, '')}".rstrip()]
        lines += [f"     - {found.get((label, name, c), 'not printed')}" for c in CROSSINGS]
    return "\n".join(lines) + "\n\n"


def main(out="build/crossings", doc="doc/crossings.rst"):
    text = Path(doc).read_text()
    start, stop = text.index(BEGIN), text.index(END)
    Path(doc).write_text(text[:start] + table(Path(out)) + text[stop:])


if __name__ == "__main__":
    main(*sys.argv[1:])
