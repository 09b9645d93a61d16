"""Tests of the flow bench's report reader, on the hand-written run in tests/cases/flow_run."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow_run"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


@pytest.fixture
def run(tmp_path):
    work = tmp_path / "flow_run"
    shutil.copytree(CASE, work)
    return work


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_run(run, capsys):
    figures.main(run)
    found = printed(capsys)
    assert found["setup_slack_ns"] == pytest.approx(3.25)
    assert found["hold_slack_ns"] == pytest.approx(0.125)
    # router's last count 2, one capacitance violation at each corner
    assert found["violations"] == 4


def test_worst_slack_in_both_orders(run, capsys):
    edit(run / "final_slow.log", "worst slack max 3.25", "worst slack max 5.5")
    edit(run / "final_slow.log", "worst slack min 0.42", "worst slack min 0.125")
    edit(run / "final_fast.log", "worst slack max 5.5", "worst slack max 3.25")
    edit(run / "final_fast.log", "worst slack min 0.125", "worst slack min 0.42")
    figures.main(run)
    found = printed(capsys)
    assert found["setup_slack_ns"] == pytest.approx(3.25)
    assert found["hold_slack_ns"] == pytest.approx(0.125)


def test_negative_slack_is_kept(run, capsys):
    edit(run / "final_fast.log", "worst slack min 0.125", "worst slack min -0.031")
    figures.main(run)
    assert printed(capsys)["hold_slack_ns"] == pytest.approx(-0.031)


def test_drc_report_entries_count(run, capsys):
    (run / "reports/sky130hd/tr_control/base/5_route_drc.rpt").write_text(
        "violation type: Short\n  srcs: net1 net2\nviolation type: Short\n  srcs: net3 net4\n"
        "violation type: Metal Spacing\n  srcs: net5\n")
    figures.main(run)
    assert printed(capsys)["violations"] == 5


@pytest.mark.parametrize("name", ["final_fast.log", "make.time",
                                  "logs/sky130hd/tr_control/base/5_2_route.log"])
def test_missing_report_fails(run, capsys, name):
    (run / name).unlink()
    with pytest.raises(figures.ReportError):
        figures.main(run)
    assert printed(capsys) == {}


def test_garbled_slack_fails(run, capsys):
    edit(run / "final_slow.log", "worst slack max 3.25", "worst slack max 3.2S")
    with pytest.raises(figures.ReportError):
        figures.main(run)
    assert printed(capsys) == {}


def test_wrong_corner_log_fails(run):
    edit(run / "final_fast.log", "corner fast", "corner slow")
    with pytest.raises(figures.ReportError):
        figures.main(run)


def test_unfinished_routing_fails(run):
    edit(run / "logs/sky130hd/tr_control/base/5_2_route.log",
          "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(figures.ReportError):
        figures.main(run)
