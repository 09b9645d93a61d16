"""Writes the rf sweep's tables in doc/sweep.rst from the run that sweep/run.sh leaves in build/sweep."""
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crossings.table import figures  # noqa: E402
from doc.results_table import held, limit, rows  # noqa: E402

CONFIG = ROOT / "sweep" / "sweep.toml"
CODES = ("trim_tx_code", "trim_rx_code")
TRIMMED = ("il_tx_db", "il_rx_db", "iso_db", "rl_ant_tx_db", "rl_ant_rx_db")
UNTRIMMED = tuple(name.replace("_db", "_untrimmed_db") for name in TRIMMED)
FIGURES = CODES + TRIMMED + UNTRIMMED
# the design's own target, which keeps a trim step free at each end of the 0 to 7 range
CODE_RANGE = (1, 6)
DRAWN = ("shunt_switch", "trim_bank")
CONSOLE_FIGURE = re.compile(r"^[a-z][a-z0-9_]*=[-+0-9.eE]+$")
BEGIN = ".. The tables below are written by sweep/table.py from build/sweep, not by hand."
END = ".. End of the tables written by sweep/table.py."


def sweep_corners(config=CONFIG):
    return [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]


def limit_rows():
    """The specification's rows on each rf figure, the untrimmed figures held to their trimmed twins' rows."""
    found = {}
    for row in rows():
        bench, _, name = row["figure"].partition(".")
        if bench == "rf":
            found.setdefault(name, []).append(row)
    for trimmed, untrimmed in zip(TRIMMED, UNTRIMMED):
        if trimmed not in found:
            raise SystemExit(f"no row of the specification judges rf.{trimmed}")
        found[untrimmed] = found[trimmed]
    return found


def console_messages(text, bench="rf", item=CONSOLE_FIGURE):
    """What signoff printed for each run: None for a list of figures, else its message.

    A run at --at values is keyed by its corner and those values, as in "tt vref=1.176".
    """
    console = re.compile(rf"^{bench} (\S+(?: [a-z][a-z0-9_]*=[^\s:]+)*): (.*)$")
    found = {}
    for line in text.splitlines():
        match = console.match(line)
        if match:
            items = match.group(2).split(", ")
            found[match.group(1)] = None if all(item.match(each) for each in items) else match.group(2)
    return found


def read_corner(folder, corner, console):
    """The figures that a corner's run printed, and why the run failed (None if it did not)."""
    run = Path(folder) / "rf" / "spec" / "rf" / corner
    log = run / "command.log"
    if corner not in console:
        return (figures(log) if log.is_file() else {}), "signoff printed no line for this corner"
    if console[corner] is not None:
        return (figures(log) if log.is_file() else {}), console[corner]
    if not log.is_file():
        return {}, "no command.log"
    found = figures(log)
    unknown = sorted(set(found) - set(FIGURES))
    if unknown:
        raise SystemExit(f"{log}: figures {', '.join(unknown)} have no column in the sweep's tables")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return found, "printed no " + ", ".join(missing)
    return found, unextracted(run, DRAWN)


def unextracted(run, drawn):
    """Why a run's drawn cells were not simulated from their extraction, or None."""
    cells = run / "cells.spice"
    text = cells.read_text() if cells.is_file() else ""
    plain = [cell for cell in drawn if f"* {cell}, extracted by Magic" not in text]
    return f"{', '.join(plain)} not simulated from the extracted layout" if plain else None


def misses(found, limits, names=FIGURES):
    """Each of the named figures that misses its limit, as (text, stretch), in column order."""
    missed = []
    for name in names:
        if name not in found:
            continue
        value = float(found[name])
        if name in CODES:
            if not CODE_RANGE[0] <= value <= CODE_RANGE[1]:
                missed.append((f"{name} outside {CODE_RANGE[0]} to {CODE_RANGE[1]}", False))
            continue
        for row in limits[name]:
            if not held(row, value):
                bound = f"under {row['min']:g}" if "min" in row and value < row["min"] else f"over {row['max']:g}"
                missed.append((f"{name} {bound}" + (" (stretch)" if row.get("stretch") else ""),
                               bool(row.get("stretch"))))
    return missed


def verdict(failure, missed):
    if failure:
        return f"run failed: {failure}"
    gating = [text for text, stretch in missed if not stretch]
    stretch = [text for text, stretch in missed if stretch]
    if gating:
        return "missed: " + ", ".join(gating + stretch)
    if stretch:
        return "met, missed " + ", ".join(stretch)
    return "met"


def limit_text(name, limits):
    if name in CODES:
        return f"{CODE_RANGE[0]} to {CODE_RANGE[1]} (design target)"
    gating = [limit(row) for row in limits[name] if not row.get("stretch")]
    stretch = [f"{row.get('min', row.get('max')):g} {row.get('unit', '')}".strip()
               for row in limits[name] if row.get("stretch")]
    return " and ".join(gating) + "".join(f" ({text} stretch)" for text in stretch)


def worst(name, limits, results):
    """The worst value of a column over the corners that ran, and where it was read."""
    values = [(float(printed[name]), corner) for corner, (printed, failure) in results.items()
              if failure is None and name in printed]
    if not values:
        return None
    if name in CODES:
        low, high = min(values)[0], max(values)[0]
        lows = [corner for value, corner in values if value == low]
        highs = [corner for value, corner in values if value == high]
        return f"{low:g} to {high:g}", f"{low:g} at {places(lows)}, {high:g} at {places(highs)}"
    largest = any("max" in row for row in limits[name])
    value = max(values)[0] if largest else min(values)[0]
    return f"{value:.4g}", places([corner for read, corner in values if read == value])


def places(corners):
    return corners[0] + (f" and {len(corners) - 1} more" if len(corners) > 1 else "")


def csv_table(title, header, body, widths):
    handle = io.StringIO()
    csv.writer(handle, lineterminator="\n").writerows(body)
    lines = [f".. csv-table:: {title}", "   :header: " + ", ".join(f'"{cell}"' for cell in header),
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    lines += ["   " + line for line in handle.getvalue().splitlines()]
    return lines + [""]


RECORD = ("date", "make", "command", "time", "status", "corners")


def record(out, keys=RECORD):
    """The run's record that sweep/run.sh writes beside signoff's folder."""
    paths = {key: Path(out) / f"{key}.txt" for key in keys}
    absent = [str(path) for path in paths.values() if not path.is_file()]
    if absent:
        raise SystemExit("no " + ", ".join(absent))
    found = {key: path.read_text().strip() for key, path in paths.items()}
    # time writes its own line on a failed command before the one asked for
    timing = re.fullmatch(r"wall ([0-9.]+) s, user ([0-9.]+) s, system ([0-9.]+) s",
                          found["time"].splitlines()[-1] if found["time"] else "")
    if not timing or not found["status"].isdigit():
        raise SystemExit(f"{out}: unreadable time.txt or status.txt")
    found["wall"] = float(timing.group(1))
    found["cpu"] = float(timing.group(2)) + float(timing.group(3))
    found["status"] = int(found["status"])
    found["corners"] = found["corners"].split()
    return found


def coverage(run, configured):
    """How many of the configured corners the run covered, and its command with EVERY for all of them."""
    ran = [corner for corner in run["corners"] if corner in configured]
    command = run["command"]
    if len(ran) < len(configured):
        return (f"{len(ran)} of the {len(configured)} corners of ``sweep/sweep.toml``, and the other "
                f"{len(configured) - len(ran)} were not run"), command
    scope = f"all {len(configured)} corners of ``sweep/sweep.toml``"
    every = f" --corner {','.join(configured)} "
    if every in command:
        command = command.replace(every, " --corner EVERY ")
        scope += " (EVERY in the command stands for their names in order, with commas between them)"
    return scope, command


def outside(run, configured):
    strays = [corner for corner in run["corners"] if corner not in configured]
    return [f"The corners {', '.join(strays)} are not in ``sweep/sweep.toml``.", ""] if strays else []


def section(out, configured):
    """The generated part of doc/sweep.rst, and the number of failures: corners, and signoff's own."""
    run = record(out)
    console = Path(out) / "console.log"
    messages = console_messages(console.read_text() if console.is_file() else "")
    limits = limit_rows()
    results = {corner: read_corner(out, corner, messages) for corner in run["corners"]}
    failed = [corner for corner, (_, failure) in results.items() if failure]
    judged = {corner: misses(found, limits, CODES + TRIMMED)
              for corner, (found, failure) in results.items() if not failure}
    coded = [corner for corner, missed in judged.items() if any(text.startswith(CODES) for text, _ in missed)]
    gating = [corner for corner, missed in judged.items()
              if any(not stretch and not text.startswith(CODES) for text, stretch in missed)]
    stretch_only = [corner for corner, missed in judged.items()
                    if missed and all(stretch for _, stretch in missed)]

    # run record
    scope, command = coverage(run, configured)
    lines = [BEGIN, "",
             f"The figures below come from ``{run['make']}`` on {run['date']}, which ran ``{command}`` "
             f"once and then ``sweep/table.py``. The run covered {scope}. It took {run['wall']:.0f} s of wall "
             f"time and {run['cpu']:.0f} s of CPU, and signoff exited with status {run['status']}. "
             f"Of its {len(results)} corners, {len(failed)} failed, {len(gating)} missed a limit of the "
             f"specification that gates, {len(stretch_only)} missed only a stretch row, and {len(coded)} kept a "
             f"code outside the design's own {CODE_RANGE[0]} to {CODE_RANGE[1]}.", ""]
    lines += outside(run, configured)

    # worst of each column
    summary = []
    for name in FIGURES:
        found = worst(name, limits, results)
        value, where = found if found else ("not measured", "")
        summary.append([name, limit_text(name, limits), value, where])
    lines += csv_table("Worst figure of each column over the corners that ran",
                       ["Figure", "Limit", "Worst", "Corner"], summary, [20, 26, 10, 44])

    # every corner
    for title, names, widths in (("Kept codes and trimmed figures at every corner", CODES + TRIMMED,
                                  [20, 7, 7, 9, 9, 9, 9, 9, 21]),
                                 ("Figures at the untrimmed code at every corner", UNTRIMMED,
                                  [20, 11, 11, 11, 11, 11, 25])):
        body = [["limit"] + [limit_text(name, limits) for name in names] + [""]]
        for corner, (found, failure) in results.items():
            missed = [] if failure else misses(found, limits, names)
            body.append([corner] + [found.get(name, "not printed") for name in names] + [verdict(failure, missed)])
        lines += csv_table(title, ["Corner", *names, "Against the limits"], body, widths)
    return "\n".join(lines + [END]), len(failed) + (run["status"] != 0)


def splice(doc, generated, begin=BEGIN, end=END):
    """Puts the generated tables between their markers in the document."""
    text = Path(doc).read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{doc}: no markers of the generated tables")
    start, stop = text.index(begin), text.index(end) + len(end)
    Path(doc).write_text(text[:start] + generated + text[stop:])


def main(out="build/sweep", doc="doc/sweep.rst"):
    generated, failures = section(out, sweep_corners())
    splice(doc, generated)
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--corners"]:
        print(",".join(sweep_corners()))
        sys.exit(0)
    sys.exit(main(*sys.argv[1:]))
