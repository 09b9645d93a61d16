"""Writes the pump sweep's tables in doc/pump_sweep.rst from the run that sweep/run.sh leaves in build/pump_sweep."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crossings.table import figures  # noqa: E402
from doc.results_table import held, limit, rows  # noqa: E402
from sweep.table import (RECORD, console_messages, coverage, csv_table, outside, places, record,  # noqa: E402
                         splice, sweep_corners, unextracted)

REGULATION = ("vpump_v", "vpump_low_v", "vpump_high_v", "ripple_pct", "step_low_v", "step_high_v", "settle_us",
              "idd_ua")
LOOP = ("vpump_over_vdd_v", "vmax_v", "well_forward_v", "well_forward_ramp_v", "low_decisions", "transfers",
        "decisions_without_one_transfer", "transfers_not_asked", "transfers_per_low", "dead_time_min_ns",
        "dead_time_mean_ns")
FIGURES = REGULATION + LOOP
# a run without a low decision (VREF missing) makes no transfer, so these are not defined there
PER_TRANSFER = ("transfers_per_low", "dead_time_min_ns", "dead_time_mean_ns")
DRAWN = ("charge_pump",)
# Signoff prints the search measures that may fail as "none" or as a range, and cuts a long
# list short with "and N more".
CONSOLE_ITEM = re.compile(r"^[a-z][a-z0-9_]*=(none|[-+0-9.eE]+(\.\.[-+0-9.eE]+)?)( and [0-9]+ more)?$")
BEGIN = ".. The results below are written by sweep/pump_table.py from build/pump_sweep, not by hand."
END = ".. End of the results written by sweep/pump_table.py."


def pump_rows():
    return [row for row in rows() if row["figure"].startswith("pump.")]


def vref_values():
    values = sorted({value for row in pump_rows() for value in row.get("at", {}).get("vref", [])})
    if not values:
        raise SystemExit("no row of the specification gives the pump bench's VREF values")
    return values


def limit_rows():
    """Each judged pump figure's distinct limits, each with the VREF values its rows hold it at,
    written as signoff writes them in the run folders' names; the mismatch rows repeat the
    nominal ones."""
    found = {}
    for row in pump_rows():
        name = row["figure"].partition(".")[2]
        bounds = {key: row[key] for key in ("min", "max", "unit") if key in row}
        bounds["vref"] = tuple(folder_value(value) for value in row.get("at", {}).get("vref", []))
        if bounds not in found.setdefault(name, []):
            found[name].append(bounds)
    unknown = sorted(set(found) - set(FIGURES))
    if unknown:
        raise SystemExit(f"rows judge pump figures {', '.join(unknown)} that have no column")
    return found


def folder_value(value):
    """A VREF value as signoff writes it in a run's folder and console line (0 as 0.0)."""
    return str(float(value))


def applies(bounds, vref):
    """Whether a limit holds at this VREF: a row without VREF values holds at every one."""
    return vref is None or not bounds["vref"] or vref in bounds["vref"]


def run_vrefs(command):
    """The VREF values of the run's --at, as its folders name them."""
    match = re.search(r"--at vref=([-0-9.,]+)", command)
    if not match:
        raise SystemExit(f"the sweep's command gives no --at vref=: {command}")
    return [folder_value(value) for value in match.group(1).split(",")]


def read_run(folder, corner, vref, console):
    """The figures that one run printed, and why it failed (None if it did not)."""
    name = f"{corner} vref={vref}"
    run = Path(folder) / "pump" / "spec" / "pump" / f"{corner}_vref_{vref}"
    log = run / "run.log"
    found = figures(log) if log.is_file() else {}
    unknown = sorted(set(found) - set(FIGURES))
    if unknown:
        raise SystemExit(f"{log}: figures {', '.join(unknown)} have no column in the pump sweep's tables")
    if name not in console:
        return found, "signoff printed no line for this run"
    if console[name] is not None:
        return found, console[name]
    if not log.is_file():
        return {}, "no run.log"
    missing = [figure for figure in FIGURES if figure not in found
               and not (figure in PER_TRANSFER and found.get("low_decisions") in ("0", "0.0"))]
    if missing:
        return found, "printed no " + ", ".join(missing)
    return found, unextracted(run, DRAWN)


def shown(found, name):
    if name in found:
        return found[name]
    if name in PER_TRANSFER and found.get("low_decisions") in ("0", "0.0"):
        return "no transfer"
    return "not printed"


def misses(found, limits, names=FIGURES, vref=None):
    missed = []
    for name in names:
        if name not in found or name not in limits:
            continue
        value = float(found[name])
        for bounds in limits[name]:
            if applies(bounds, vref) and not held(bounds, value):
                low = "min" in bounds and value < bounds["min"]
                missed.append(f"{name} under {bounds['min']:g}" if low else f"{name} over {bounds['max']:g}")
    return missed


def verdict(failure, missed):
    if failure:
        return f"run failed: {failure}"
    return "missed: " + ", ".join(missed) if missed else "met"


def limit_text(name, limits):
    if name not in limits:
        return "not judged"
    everywhere = tuple(folder_value(value) for value in vref_values())
    return " and ".join(limit(bounds) + ("" if bounds["vref"] in ((), everywhere)
                                         else f" at VREF {' and '.join(bounds['vref'])} V")
                        for bounds in limits[name])


def worst(name, limits, results):
    """A judged column's worst value and where, over the runs at the VREF values its rows hold it
    at, or an unjudged column's range."""
    values = [(float(found[name]), key) for key, (found, failure) in results.items()
              if failure is None and name in found
              and (name not in limits or any(applies(bounds, key[1]) for bounds in limits[name]))]
    if not values:
        return "not measured", ""
    if name not in limits:
        return f"{min(values)[0]:.4g} to {max(values)[0]:.4g}", ""
    largest = any("max" in bounds for bounds in limits[name])
    value = max(values)[0] if largest else min(values)[0]
    return f"{value:.4g}", places([f"{key[0]} at {key[1]} V" for read, key in values if read == value])


def section(out, configured):
    """The generated part of doc/pump_sweep.rst, and the number of failures: runs, and signoff's own."""
    run = record(out, RECORD + ("processor",))
    console = Path(out) / "console.log"
    messages = console_messages(console.read_text() if console.is_file() else "", "pump", CONSOLE_ITEM)
    limits = limit_rows()
    vrefs = run_vrefs(run["command"])
    unrun = [folder_value(vref) for vref in vref_values() if folder_value(vref) not in vrefs]
    results = {(corner, vref): read_run(out, corner, vref, messages) for corner in run["corners"] for vref in vrefs}
    failed = {key: failure for key, (_, failure) in results.items() if failure}
    missed = {key: misses(found, limits, vref=key[1]) for key, (found, failure) in results.items() if not failure}
    missing = [key for key, names in missed.items() if names]

    # heading and run record
    scope, command = coverage(run, configured)
    title = "Results" if scope.startswith("all ") else f"Results of a trial on {len(run['corners'])} corners only"
    lines = [BEGIN, "", title, "-" * len(title), "",
             f"The figures below come from ``{run['make']}`` on {run['date']}, which ran ``{command}`` "
             f"once and then ``sweep/pump_table.py``. The run covered {scope}. Each corner ran at VREF "
             f"{' and '.join(vrefs)} V. It took {run['wall']:.0f} s of wall time and "
             f"{run['cpu']:.0f} s of CPU on {run['processor']}, and signoff exited with status {run['status']}. "
             f"Of its {len(results)} runs, {len(failed)} failed and {len(missing)} missed a limit.", ""]
    lines += outside(run, configured)
    if unrun:
        lines += [f"The rows also hold the pump bench at VREF {' and '.join(unrun)} V, which this run left out.", ""]
    if failed:
        lines += ["The failed runs, with the reason signoff or the table gives:", ""]
        lines += [f"* {corner} at VREF {vref} V: {failure}" for (corner, vref), failure in failed.items()]
        lines += [""]

    # worst of each column
    summary = [[name, limit_text(name, limits), *worst(name, limits, results)] for name in FIGURES]
    lines += csv_table("Worst figure of each judged column and range of the others, over the runs that ran",
                       ["Figure", "Limit", "Worst or range", "Corner and VREF"], summary, [24, 22, 16, 38])

    # every corner and VREF
    body = [["limit", ""] + [limit_text(name, limits) for name in REGULATION] + [""]]
    loop_limits = [limit_text(name, limits) if name in limits else "" for name in LOOP]
    for (corner, vref), (found, failure) in results.items():
        body.append([corner, vref] + [found.get(name, "not printed") for name in REGULATION]
                    + [verdict(failure, missed.get((corner, vref), []))])
    lines += csv_table("Regulation at every corner and VREF", ["Corner", "VREF", *REGULATION, "Against the limits"],
                       body, [18, 5, 7, 7, 7, 7, 7, 7, 7, 7, 21])
    body = [["limit", ""] + loop_limits + [""]]
    body += [[corner, vref] + [shown(found, name) for name in LOOP] + [failed.get((corner, vref), "")]
             for (corner, vref), (found, _) in results.items()]
    lines += csv_table("Terminal voltage, junctions and transfers at every corner and VREF",
                       ["Corner", "VREF", *LOOP, "Failure"], body, [18, 5, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 19])
    return "\n".join(lines + [END]), len(failed) + (run["status"] != 0)


def main(out="build/pump_sweep", doc="doc/pump_sweep.rst"):
    generated, failures = section(out, sweep_corners())
    splice(doc, generated, BEGIN, END)
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--at"]:
        print("vref=" + ",".join(f"{value:g}" for value in vref_values()))
        sys.exit(0)
    sys.exit(main(*sys.argv[1:]))
