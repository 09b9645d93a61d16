"""Tests of the mission's judge and the power-up error count, on synthetic waveforms."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mission  # noqa: E402
import powerup  # noqa: E402

VDD, VCCD = 3.3, 1.8
STEP = 10e-9


def steps(t, level, *edges):
    """A logic wave that starts low and toggles at each edge time."""
    wave = np.zeros_like(t)
    for index, edge in enumerate(edges):
        wave[t >= edge] = level if index % 2 == 0 else 0.0
    return wave


def mission_waves(change_to_ready):
    """A quiet mission: enable, READY, two mode changes with their READY delays, disable."""
    t = np.arange(0, 12e-6, STEP)
    first_change, second_change = 3e-6, 6e-6
    waves = {
        "en": steps(t, VCCD, 0.5e-6, 10e-6),
        "mode_tx": steps(t, VCCD, 0.0, first_change, second_change),
        "reg_ok": steps(t, VCCD, 1.5e-6),
        "ready": steps(t, VCCD, 2e-6, first_change, first_change + change_to_ready[0], second_change,
                       second_change + change_to_ready[1], 10e-6),
        "finished": steps(t, 1.0, 10.5e-6),
        "xip.gtx": np.full_like(t, 4.8),
        "xip.grx": np.full_like(t, 4.8),
        "xip.ph1": np.zeros_like(t),
    }
    waves["mode_tx"][t < first_change] = VCCD
    # the pump runs until EN falls
    waves["xip.ph1"][(t < 10e-6) & ((t // 100e-9) % 2 == 1)] = VDD
    for name in ("tx", "ant", "rx", "win_tx", "win_ant"):
        waves[name] = np.zeros_like(t)
    return t, waves


@pytest.mark.parametrize("delays", [(1.9e-6, 1.2e-6), (1.2e-6, 1.9e-6)])
def test_turnaround_is_the_slower_change(delays):
    t, waves = mission_waves(delays)
    errors, figures = mission.judge(t, waves, VDD, VCCD)
    assert figures["change_us"] == pytest.approx(1.9, abs=0.02)
    assert errors["slow_change"] == 0
    assert errors["unfinished"] == 0


def test_slow_change_counts():
    t, waves = mission_waves((2.6e-6, 1.2e-6))
    errors, figures = mission.judge(t, waves, VDD, VCCD)
    assert errors["slow_change"] == 1
    assert figures["change_us"] == pytest.approx(2.6, abs=0.02)


def test_missing_ready_counts_and_gives_no_figure():
    t, waves = mission_waves((1.9e-6, 1.2e-6))
    waves["ready"][t > 6e-6] = 0.0
    errors, figures = mission.judge(t, waves, VDD, VCCD)
    assert errors["slow_change"] == 1
    assert "change_us" not in figures


def test_unfinished_run_counts():
    t, waves = mission_waves((1.9e-6, 1.2e-6))
    waves["finished"][:] = 0.0
    errors, _ = mission.judge(t, waves, VDD, VCCD)
    assert errors["unfinished"] == 1


CORNER = SimpleNamespace(vdd=VDD, vccd=VCCD)
CASE = powerup.CASES["vdd_first"]


def quiet_powerup():
    t = np.arange(0, CASE[4], STEP)
    wave = {"xip.gtx": np.full_like(t, VDD), "xip.grx": np.full_like(t, VDD),
            "xip.ph1": np.zeros_like(t), "ready": np.zeros_like(t), "xip.vpump": np.full_like(t, VDD)}
    return t, wave


def test_clean_powerup_has_no_error():
    t, wave = quiet_powerup()
    assert powerup.errors_of(CORNER, t, wave, CASE) == 0


@pytest.mark.parametrize("signal, value", [("xip.gtx", 0.0), ("xip.grx", 0.0), ("ready", VCCD),
                                           ("xip.vpump", VDD + 0.5)])
def test_each_fault_before_vref_counts_once(signal, value):
    t, wave = quiet_powerup()
    wave[signal][(t > 1.0e-6) & (t < 1.2e-6)] = value
    assert powerup.errors_of(CORNER, t, wave, CASE) == 1


def test_transfer_before_vref_counts_and_after_does_not():
    t, wave = quiet_powerup()
    wave["xip.ph1"][(t > 1.7e-6) & (t < 1.8e-6)] = VDD
    assert powerup.errors_of(CORNER, t, wave, CASE) == 0
    wave["xip.ph1"][(t > 1.0e-6) & (t < 1.1e-6)] = VDD
    assert powerup.errors_of(CORNER, t, wave, CASE) == 1


def test_run_without_points_before_vref_fails():
    t, wave = quiet_powerup()
    keep = t > CASE[3]
    with pytest.raises(SystemExit):
        powerup.errors_of(CORNER, t[keep], {name: value[keep] for name, value in wave.items()}, CASE)
