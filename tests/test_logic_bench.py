import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def without(text, prefix):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix))


# logic_tb output

def test_logic_pass():
    assert logic.parse_logic(case("logic_pass.log")) == (0, [])


def test_logic_failures_are_counted_and_listed():
    failures, failed = logic.parse_logic(case("logic_fail.log"))
    assert failures == 2
    assert failed[0].startswith("FAIL start: READY rises once")
    assert failed[1].startswith("FAIL whole run: both switches never commanded off")


def test_logic_truncated_run_fails():
    lines = case("logic_pass.log").splitlines(keepends=True)
    with pytest.raises(logic.BenchError, match="end mark"):
        logic.parse_logic("".join(lines[:12]))


def test_logic_missing_end_mark_fails():
    with pytest.raises(logic.BenchError, match="end mark"):
        logic.parse_logic(without(case("logic_pass.log"), "logic_tb end"))


def test_logic_missing_summary_fails():
    with pytest.raises(logic.BenchError, match="summary"):
        logic.parse_logic(without(case("logic_pass.log"), "logic_tb checks"))


def test_logic_summary_must_agree_with_the_lines():
    text = case("logic_fail.log").replace("failures 2", "failures 0")
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.parse_logic(text)


def test_logic_unparsed_line_fails():
    text = case("logic_pass.log").replace("scenario regulation\n", "scenario regulation\nwatchdog: no end\n")
    with pytest.raises(logic.BenchError, match="not understood"):
        logic.parse_logic(text)


def test_logic_skipped_scenario_fails():
    text = case("logic_pass.log").replace(
        "scenario stuck_low\nPASS stuck-low comparator: READY falls with the flag and stays low (Operation)\n", "")
    text = text.replace("checks 13", "checks 12")
    with pytest.raises(logic.BenchError, match="scenarios"):
        logic.parse_logic(text)


def test_logic_scenario_without_a_check_fails():
    text = case("logic_pass.log").replace(
        "PASS missing VREF: regulated flag never set (Operation)\n", "").replace("checks 13", "checks 12")
    with pytest.raises(logic.BenchError, match="without a check"):
        logic.parse_logic(text)


def test_logic_line_after_end_fails():
    with pytest.raises(logic.BenchError, match="after the end mark"):
        logic.parse_logic(case("logic_pass.log") + "PASS late check\n")


def test_logic_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_logic("")


# reset_tb output

def test_reset_pass():
    assert logic.parse_reset(case("reset_pass.log")) == (0, [])


def test_reset_unknown_and_unread_outputs_count():
    unknowns, lines = logic.parse_reset(case("reset_unknown.log"))
    assert unknowns == 2
    assert lines == ["output rx_on unknown in 6 of 69 samples, first x at 25.0 ns", "output ready unread"]


def test_reset_output_without_samples_is_not_known():
    text = case("reset_pass.log").replace("ready known in 69 samples", "ready known in 0 samples")
    with pytest.raises(logic.BenchError, match="not understood"):
        logic.parse_reset(text)


def test_reset_missing_output_fails():
    text = without(case("reset_pass.log"), "output pump_stop")
    with pytest.raises(logic.BenchError, match="pump_stop"):
        logic.parse_reset(text)


def test_reset_truncated_run_fails():
    lines = case("reset_pass.log").splitlines(keepends=True)
    with pytest.raises(logic.BenchError, match="end mark"):
        logic.parse_reset("".join(lines[:3]))


def test_reset_summary_must_agree_with_the_lines():
    text = case("reset_unknown.log").replace("unknowns 2", "unknowns 0")
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.parse_reset(text)


# Icarus runs

def test_fatal_run_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="vvp failed"):
        logic.simulate("fatal_tb", [CASES / "fatal_tb.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("broken_tb", [broken], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="iverilog is missing"):
        logic.simulate("fatal_tb", [CASES / "fatal_tb.sv"], tmp_path)


# framing shared by both testbenches

@pytest.mark.parametrize("parse, name, summary", [
    (logic.parse_logic, "logic_pass.log", "logic_tb checks 13 failures 0\n"),
    (logic.parse_reset, "reset_pass.log", "reset_tb unknowns 0\n"),
])
def test_second_summary_fails(parse, name, summary):
    text = case(name)
    at = text.rindex(summary)
    with pytest.raises(logic.BenchError, match="second summary"):
        parse(text[:at] + summary + text[at:])


@pytest.mark.parametrize("prefix, message", [("reset_tb end", "end mark"), ("reset_tb unknowns", "no summary")])
def test_reset_missing_end_mark_or_summary_fails(prefix, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_reset(without(case("reset_pass.log"), prefix))


def test_reset_line_after_end_fails():
    with pytest.raises(logic.BenchError, match="after the end mark"):
        logic.parse_reset(case("reset_pass.log") + "output ready unread\n")
