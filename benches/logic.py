"""logic bench: tr_control's own testbenches in Icarus, around the behavioural model."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from wendle_meas.figures import print_figure

ROOT = Path(__file__).resolve().parent.parent

# rf_model.sv comes last, so it takes the timescale of the files before it if it sets none
LOGIC_SOURCES = ["benches/logic_tb.sv", "model/tr_switch_model.sv", "model/pump_model.sv",
                 "rtl/tr_control.sv", "model/rf_model.sv"]
RESET_SOURCES = ["benches/reset_tb.sv", "rtl/tr_control.sv"]

SCENARIOS = ("off", "start", "regulation", "change_done", "change_make", "change_settle",
             "double_toggle", "en_drop", "change_start", "stuck_low", "missing_vref", "whole_run")
OUTPUTS = ("tx_on", "rx_on", "pump_stop", "ready")


class BenchError(Exception):
    pass


def simulate(bench, sources, folder):
    """Compiles one testbench with Icarus and runs it in folder; returns what it printed."""
    folder = Path(folder).resolve()
    compiled = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(compiled)] + [str(ROOT / s) for s in sources]
    try:
        build = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is missing: {error}") from error
    (folder / f"{bench}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {bench} (exit {build.returncode}):\n{build.stderr[-2000:]}")
    # Icarus drops what it cannot elaborate with a "sorry" and still builds
    if "sorry" in build.stderr.lower():
        raise BenchError(f"iverilog left part of {bench} out:\n{build.stderr[-2000:]}")
    if not compiled.is_file():
        raise BenchError(f"iverilog wrote no {compiled}")

    try:
        run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is missing: {error}") from error
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise BenchError(f"vvp failed on {bench} (exit {run.returncode}):\n{tail}")
    return run.stdout


def parse_framed(bench, text, summary, parse_line):
    """Match of the one summary line before the end mark; every other line goes to parse_line."""
    lines = text.splitlines()
    found = None
    ended = False
    for number, line in enumerate(lines, 1):
        if ended:
            raise BenchError(f"{bench} line {number} after the end mark: {line!r}")
        if match := re.fullmatch(summary, line):
            if found is not None:
                raise BenchError(f"{bench} line {number} is a second summary")
            found = match
        elif line == f"{bench} end":
            ended = True
        else:
            parse_line(number, line)

    if not ended:
        raise BenchError(f"{bench} stopped before its end mark ({len(lines)} lines)")
    if found is None:
        raise BenchError(f"{bench} printed no summary")
    return found


def parse_logic(text):
    """Failures of logic_tb, and the failing check lines.

    Every line must be a scenario, a check, the summary or the end mark, every scenario must
    appear once in order with at least one check, and the summary must agree with the lines.
    """
    scenarios = []
    checks = {}
    failed = []

    def parse_line(number, line):
        if match := re.fullmatch(r"scenario (\w+)", line):
            scenarios.append(match[1])
            checks[match[1]] = 0
        elif re.fullmatch(r"(PASS|FAIL) \S.*", line):
            if not scenarios:
                raise BenchError(f"logic_tb line {number} is a check outside any scenario: {line!r}")
            checks[scenarios[-1]] += 1
            if line.startswith("FAIL"):
                failed.append(line)
        else:
            raise BenchError(f"logic_tb line {number} is not understood: {line!r}")

    summary = parse_framed("logic_tb", text, r"logic_tb checks (\d+) failures (\d+)", parse_line)
    if tuple(scenarios) != SCENARIOS:
        raise BenchError(f"logic_tb ran the scenarios {scenarios}, expected {list(SCENARIOS)}")
    empty = [name for name, count in checks.items() if count == 0]
    if empty:
        raise BenchError(f"logic_tb scenarios without a check: {empty}")
    total, failures = int(summary[1]), int(summary[2])
    if total != sum(checks.values()) or failures != len(failed):
        raise BenchError(f"logic_tb summary of {total} checks and {failures} failures disagrees with "
                         f"{sum(checks.values())} check lines and {len(failed)} failures")
    return failures, failed


def parse_reset(text):
    """Unknown outputs of reset_tb, and the lines of those outputs.

    An output with no sample (unread) counts as unknown. Each output must report exactly once,
    and the summary must agree with the output lines.
    """
    status = {}

    def parse_line(number, line):
        match = re.fullmatch(r"output (\w+) (known in [1-9]\d* samples|unknown in [1-9]\d* of \d+ samples, "
                             r"first [01xzXZ] at \d+(\.\d+)? ns|unread)", line)
        if not match:
            raise BenchError(f"reset_tb line {number} is not understood: {line!r}")
        name = match[1]
        if name not in OUTPUTS:
            raise BenchError(f"reset_tb line {number} names no output of tr_control: {line!r}")
        if name in status:
            raise BenchError(f"reset_tb reports {name} twice")
        status[name] = (not match[2].startswith("known"), line)

    summary = int(parse_framed("reset_tb", text, r"reset_tb unknowns (\d+)", parse_line)[1])
    missing = [name for name in OUTPUTS if name not in status]
    if missing:
        raise BenchError(f"reset_tb reports nothing for {missing}")
    unknown = [line for is_unknown, line in status.values() if is_unknown]
    if summary != len(unknown):
        raise BenchError(f"reset_tb summary of {summary} unknown outputs disagrees with {len(unknown)} output lines")
    return len(unknown), unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: the bench runs under signoff sim")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    errors = []
    for bench, sources, parse, figure in (("logic_tb", LOGIC_SOURCES, parse_logic, "failures"),
                                          ("reset_tb", RESET_SOURCES, parse_reset, "reset_unknowns")):
        try:
            value, notes = parse(simulate(bench, sources, folder))
        except BenchError as error:
            errors.append(str(error))
            continue
        for note in notes:
            print(f"{bench}: {note}")
        figures.append((figure, value))

    for figure, value in figures:
        print_figure(figure, value)
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
