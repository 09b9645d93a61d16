"""Tests of the tables that sweep/pump_table.py writes from a pump sweep's run folder."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sweep import pump_table, table  # noqa: E402

RUN = Path(__file__).parent / "cases" / "pump_sweep_run"
RUNS = RUN / "pump" / "spec" / "pump"


@pytest.fixture
def limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    return pump_table.limit_rows()


@pytest.fixture
def console():
    return table.console_messages((RUN / "console.log").read_text(), "pump", pump_table.CONSOLE_ITEM)


def good():
    return pump_table.figures(RUNS / "tt_3v0_m40_rlow_clow_vref_1.176" / "run.log")


# limits and VREF values

def test_limits_come_from_the_rows_on_the_pump_bench(limits):
    held_at = ("1.176", "1.224")
    assert limits == {"vpump_low_v": [{"min": 4.8, "unit": "V", "vref": held_at}],
                      "vpump_high_v": [{"max": 5.25, "unit": "V", "vref": held_at}],
                      "step_low_v": [{"min": 4.8, "unit": "V", "vref": held_at}],
                      "step_high_v": [{"max": 5.25, "unit": "V", "vref": held_at}],
                      "ripple_pct": [{"max": 2, "unit": "%", "vref": held_at}],
                      "vpump_over_vdd_v": [{"min": -0.3, "unit": "V", "vref": ("0.0",)}]}
    assert pump_table.limit_text("ripple_pct", limits) == "at most 2 % at VREF 1.176 and 1.224 V"
    assert pump_table.limit_text("vpump_over_vdd_v", limits) == "at least -0.3 V at VREF 0.0 V"
    assert pump_table.limit_text("idd_ua", limits) == "not judged"


def test_vref_values_come_from_the_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert pump_table.vref_values() == [0, 1.176, 1.224]


def test_vref_values_of_the_run_come_from_its_command():
    assert pump_table.run_vrefs("signoff sim x pump --corner tt --out o --at vref=0,1.176,1.224") == [
        "0.0", "1.176", "1.224"]
    with pytest.raises(SystemExit, match="no --at vref="):
        pump_table.run_vrefs("signoff sim x pump --corner tt --out o")


# parsing

def test_console_lines_of_pump_runs(console):
    assert len(console) == 6
    assert console["tt_3v0_m40_rlow_clow vref=1.176"] is None
    assert console["ff_3v6_p85_rlow_clow vref=1.176"].startswith("ngspice failed: timestep too small")


def test_a_figure_that_is_not_a_number_is_a_message():
    console = table.console_messages("pump tt vref=1.2: vpump_v=5, ripple_pct=nan\n", "pump", pump_table.CONSOLE_ITEM)
    assert console == {"tt vref=1.2": "vpump_v=5, ripple_pct=nan"}


def test_a_complete_run_reads_every_figure_and_no_measure(console):
    found, failure = pump_table.read_run(RUN, "tt_3v0_m40_rlow_clow", "1.176", console)
    assert failure is None
    assert sorted(found) == sorted(pump_table.FIGURES)
    assert found["ripple_pct"] == "1.50226" and found["transfers_per_low"] == "1"


def test_a_failed_run_gives_the_console_reason(console):
    found, failure = pump_table.read_run(RUN, "ff_3v6_p85_rlow_clow", "1.176", console)
    assert found == {}
    assert failure.startswith("ngspice failed: timestep too small; see build/pump_sweep")


def test_a_run_without_a_console_line_fails(console):
    found, failure = pump_table.read_run(RUN, "fs_3v0_m40_rlow_clow", "1.176", console)
    assert (found, failure) == ({}, "signoff printed no line for this run")


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "pump" / "spec" / "pump" / "tt_vref_1.2"
    shutil.copytree(RUNS / "tt_3v0_m40_rlow_clow_vref_1.176", folder)
    return tmp_path, folder


def test_a_missing_figure_fails_the_run(copied):
    out, folder = copied
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("dead_time")))
    _, failure = pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None})
    assert failure == "printed no dead_time_min_ns, dead_time_mean_ns"


def test_a_run_without_a_low_decision_needs_no_transfer_figures(copied):
    out, folder = copied
    log = folder / "run.log"
    text = "".join(line for line in log.read_text().splitlines(keepends=True)
                   if not line.startswith(("dead_time", "transfers_per_low", "low_decisions")))
    log.write_text(text + "low_decisions = 0\n")
    found, failure = pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None})
    assert failure is None
    assert pump_table.shown(found, "dead_time_min_ns") == "no transfer"
    log.write_text(text + "low_decisions = 3\n")
    assert pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None})[1] == (
        "printed no transfers_per_low, dead_time_min_ns, dead_time_mean_ns")


def test_a_schematic_charge_pump_fails_the_run(copied):
    out, folder = copied
    (folder / "cells.spice").write_text(".subckt charge_pump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD VSS\n.ends\n")
    _, failure = pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None})
    assert failure == "charge_pump not simulated from the extracted layout"


def test_a_console_line_without_a_log_fails(copied):
    out, folder = copied
    (folder / "run.log").unlink()
    assert pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None}) == ({}, "no run.log")


def test_a_figure_without_a_column_stops_the_table(copied):
    out, folder = copied
    with (folder / "run.log").open("a") as log:
        log.write("vpump_droop_v = 0.1\n")
    with pytest.raises(SystemExit, match="vpump_droop_v"):
        pump_table.read_run(out, "tt", "1.2", {"tt vref=1.2": None})


def test_a_missing_processor_stops_the_table(tmp_path):
    for path in RUN.glob("*.txt"):
        if path.name != "processor.txt":
            shutil.copy(path, tmp_path)
    with pytest.raises(SystemExit, match="processor.txt"):
        pump_table.section(tmp_path, ["tt_3v0_m40_rlow_clow"])


# verdicts

def test_figures_on_their_limits_are_met(limits):
    edge = good() | {"vpump_low_v": "4.8", "vpump_high_v": "5.25", "step_low_v": "4.8", "step_high_v": "5.25",
                     "ripple_pct": "2"}
    assert pump_table.misses(edge, limits) == []
    assert pump_table.verdict(None, []) == "met"


def test_every_miss_is_named(limits):
    found = good() | {"vpump_low_v": "4.79", "vpump_high_v": "5.26", "step_low_v": "4.7", "step_high_v": "5.3",
                      "ripple_pct": "2.01", "idd_ua": "900"}
    assert pump_table.verdict(None, pump_table.misses(found, limits)) == (
        "missed: vpump_low_v under 4.8, vpump_high_v over 5.25, ripple_pct over 2, step_low_v under 4.8, "
        "step_high_v over 5.25")


def test_a_limit_holds_only_at_its_rows_vref_values(limits):
    missing_reference = good() | {"vpump_v": "3.1", "vpump_low_v": "3.08", "vpump_high_v": "3.13",
                                  "step_low_v": "3.0", "step_high_v": "3.3", "vpump_over_vdd_v": "-0.25"}
    assert pump_table.misses(missing_reference, limits, vref="0.0") == []
    drained = missing_reference | {"vpump_over_vdd_v": "-0.6"}
    assert pump_table.misses(drained, limits, vref="0.0") == ["vpump_over_vdd_v under -0.3"]
    assert pump_table.misses(good() | {"vpump_over_vdd_v": "-0.6"}, limits, vref="1.176") == []


def test_a_failure_outranks_the_misses():
    assert pump_table.verdict("no run.log", ["ripple_pct over 2"]) == "run failed: no run.log"


def test_worst_of_judged_columns_and_range_of_the_others(limits):
    results = {("a", "1.176"): (good() | {"vpump_low_v": "4.9", "idd_ua": "40"}, None),
               ("b", "1.224"): (good() | {"vpump_low_v": "4.85", "idd_ua": "60"}, None),
               ("c", "1.176"): (good() | {"vpump_low_v": "4.85"}, None),
               ("d", "1.176"): (good() | {"vpump_low_v": "1"}, "run failed")}
    assert pump_table.worst("vpump_low_v", limits, results) == ("4.85", "b at 1.224 V and 1 more")
    assert pump_table.worst("idd_ua", limits, results) == ("40 to 60", "")
    assert pump_table.worst("ripple_pct", limits, {("d", "1.176"): results["d", "1.176"]}) == ("not measured", "")


# the document

def test_every_run_is_a_line_and_failures_fail(limits, tmp_path):
    doc = tmp_path / "pump_sweep.rst"
    doc.write_text(f"{pump_table.BEGIN}\nold\n{pump_table.END}\n")
    assert pump_table.main(RUN, doc) == 1
    text = doc.read_text()
    assert text.startswith(pump_table.BEGIN + "\n\nResults of a trial on 3 corners only\n---")
    assert text.endswith("\n" + pump_table.END + "\n") and "\nold\n" not in text
    assert "covered 3 of the 80 corners of ``sweep/sweep.toml``, and the other 77 were not run." in text
    assert "Each corner ran at VREF 1.176 and 1.224 V." in text
    assert "The rows also hold the pump bench at VREF 0.0 V, which this run left out." in text
    assert "373 s of wall time and 712 s of CPU on AMD EPYC, 8 logical CPUs, and signoff exited with status 1" in text
    assert "Of its 6 runs, 1 failed and 1 missed a limit." in text
    assert "* ff_3v6_p85_rlow_clow at VREF 1.176 V: ngspice failed: timestep too small" in text
    for corner in table.record(RUN)["corners"]:
        for vref in ("1.176", "1.224"):
            assert text.count(f"   {corner},{vref},") == 2
    assert "   ripple_pct,at most 2 % at VREF 1.176 and 1.224 V,2.03,ss_3v0_m40_rhigh_chigh at 1.224 V" in text
    assert "   step_low_v,at least 4.8 V at VREF 1.176 and 1.224 V,4.8,ss_3v0_m40_rhigh_chigh at 1.176 V" in text
    assert ("   ss_3v0_m40_rhigh_chigh,1.224,5.1,4.82872,5.134,2.03,4.81635,5.151,2.82836,44.1461,"
            "missed: ripple_pct over 2") in text
    assert "   ss_3v0_m40_rhigh_chigh,1.176,4.8874,4.81022,4.90214,1.71,4.8,4.92534,2.82836,44.1461,met" in text
    assert ("   ff_3v6_p85_rlow_clow,1.176,not printed,not printed,not printed,not printed,not printed,"
            "not printed,not printed,not printed,run failed: ngspice failed") in text


def test_a_clean_run_of_every_corner_passes(limits, tmp_path):
    for path in RUN.glob("*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "status.txt").write_text("0\n")
    (tmp_path / "corners.txt").write_text("tt_3v0_m40_rlow_clow\n")
    (tmp_path / "command.txt").write_text("signoff sim sweep/sweep.toml pump --corner tt_3v0_m40_rlow_clow "
                                          "--samples 0 -j 2 --out build/pump_sweep/pump --at vref=1.176,1.224\n")
    lines = [line for line in (RUN / "console.log").read_text().splitlines() if "tt_3v0_m40_rlow_clow" in line]
    (tmp_path / "console.log").write_text("\n".join(lines) + "\n")
    for name in ("tt_3v0_m40_rlow_clow_vref_1.176", "tt_3v0_m40_rlow_clow_vref_1.224"):
        shutil.copytree(RUNS / name, tmp_path / "pump" / "spec" / "pump" / name)
    text, failures = pump_table.section(tmp_path, ["tt_3v0_m40_rlow_clow"])
    assert failures == 0
    assert "\nResults\n-------\n" in text
    assert "covered all 1 corners of ``sweep/sweep.toml`` (EVERY in the command" in text
    assert "``signoff sim sweep/sweep.toml pump --corner EVERY --samples 0 -j 2" in text
    assert "Of its 2 runs, 0 failed and 0 missed a limit." in text and "The failed runs" not in text


def test_a_document_without_markers_stops_the_table(limits, tmp_path):
    doc = tmp_path / "pump_sweep.rst"
    doc.write_text("Pump sweep\n==========\n")
    with pytest.raises(SystemExit, match="markers"):
        pump_table.main(RUN, doc)
