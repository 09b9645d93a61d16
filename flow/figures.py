"""Figures of the flow bench, read from ORFS's reports and the final timing sessions."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from wendle_meas.figures import print_figure

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def find(text, pattern, where, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{where}: no line matches {pattern!r}")
    if len(found) > 1 and not last:
        raise ReportError(f"{where}: {len(found)} lines match {pattern!r}")
    return found[-1]


def main(work):
    design = "sky130hd/tr_control/base"
    logs = work / "logs" / design
    reports = work / "reports" / design

    # Timing and electrical checks at each corner
    setup, hold, electrical = {}, {}, {}
    for corner in CORNERS:
        path = work / f"final_{corner}.log"
        text = read(path)
        if find(text, r"^corner (\w+)$", path) != corner:
            raise ReportError(f"{path} is not the {corner} corner's log")
        if re.search(r"^\[ERROR", text, re.MULTILINE):
            raise ReportError(f"{path} holds an error")
        setup[corner] = float(find(text, rf"^worst slack max {NUMBER}$", path))
        hold[corner] = float(find(text, rf"^worst slack min {NUMBER}$", path))
        electrical[corner] = {
            kind: int(find(text, rf"^max {kind} violations: (\d+)$", path))
            for kind in ("slew", "capacitance", "fanout")
        }

    # Routing DRC
    # The detailed router logs a count after every iteration, and the last one is the final layout's.
    route_log = logs / "5_2_route.log"
    route_text = read(route_log)
    find(route_text, r"^\[INFO DRT-0198\] Complete detail routing\.$", route_log)
    drc_log = int(find(route_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", route_log, last=True))
    drc_report = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    drc = max(drc_log, drc_report)

    # Antennas, from the router's last check and from the final layout
    antenna = {}
    for name, path, last in (("route", route_log, True), ("final", work / "final_slow.log", False)):
        text = read(path)
        antenna[name] = (int(find(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", path, last))
                         + int(find(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", path, last)))
    antennas = max(antenna.values())

    # Size and run time
    final_text = read(work / "final_slow.log")
    area = find(final_text, rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$", "final_slow.log")
    usage = {label.strip(): int(count) for label, count in
             re.findall(r"^  ([A-Za-z][A-Za-z -]+?)\s+(\d+)\s+[\d.]+$", final_text, re.MULTILINE)}
    if "Total" not in usage:
        raise ReportError("final_slow.log: no cell usage report")
    cells = usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)
    synthesis = find(read(reports / "synth_stat.txt"), rf"^\s+(\d+)\s+{NUMBER}\s+cells$", "synth_stat.txt")[0]
    wall, user, system = find(read(work / "make.time"), rf"^{NUMBER} {NUMBER} {NUMBER}$", "make.time")

    for corner in CORNERS:
        counts = electrical[corner]
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns, "
              f"max slew {counts['slew']}, max capacitance {counts['capacitance']}, max fanout {counts['fanout']}")
    print(f"routing DRC {drc} (router log {drc_log}, report {drc_report}), antennas {antennas} "
          f"(router {antenna['route']}, final {antenna['final']})")
    print(f"cells {cells} without fill and taps ({synthesis} after synthesis), "
          f"design area {area[0]} um^2 with taps, {area[1]} % of the core")
    print(f"ORFS run time: wall {float(wall):.0f} s, CPU {float(user) + float(system):.0f} s")

    violations = drc + antennas + sum(sum(counts.values()) for counts in electrical.values())
    print_figure("setup_slack_ns", min(setup.values()))
    print_figure("hold_slack_ns", min(hold.values()))
    print_figure("violations", violations)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py BUILD_DIR")
    try:
        main(Path(sys.argv[1]))
    except ReportError as error:
        sys.exit(f"flow: {error}")
