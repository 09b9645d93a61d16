"""Tests of the model bench's measurement code: the pump fit, the on-resistance fit and the loss error."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

OMEGA = model.OMEGA


def modes(tx, rx):
    return {"tx": {"loss_tx_db": tx}, "rx": {"loss_rx_db": rx}}


# loss error

def test_loss_error_takes_the_larger_mode_in_both_orders():
    transistor = {"loss_tx_db": 1.30, "loss_rx_db": 1.40}
    assert model.loss_error(modes(1.35, 1.41), transistor) == pytest.approx(0.05)
    assert model.loss_error(modes(1.31, 1.46), transistor) == pytest.approx(0.06)


def test_loss_error_counts_a_model_below_the_transistors():
    transistor = {"loss_tx_db": 1.30, "loss_rx_db": 1.40}
    assert model.loss_error(modes(1.10, 1.40), transistor) == pytest.approx(0.20)


def test_loss_error_needs_both_modes():
    with pytest.raises(KeyError):
        model.loss_error({"tx": {"loss_tx_db": 1.3}}, {"loss_tx_db": 1.3, "loss_rx_db": 1.4})


# pump fit

def test_exponential_with_known_level_and_time_constant():
    time = np.arange(0.4e-6, 5.4e-6, 50e-9)
    level = 6.8 - 3.5 * np.exp(-(time - 0.2e-6) / 3.1e-6)
    final, tau, rms = model.fit_exponential(time, level)
    assert final == pytest.approx(6.8, abs=1e-3)
    assert tau == pytest.approx(3.1e-6, rel=1e-3)
    assert rms < 1e-4


def test_exponential_tells_a_halved_time_constant():
    time = np.arange(0.4e-6, 5.4e-6, 50e-9)
    slow = model.fit_exponential(time, 6.8 - 3.5 * np.exp(-time / 3.1e-6))[1]
    fast = model.fit_exponential(time, 6.8 - 3.5 * np.exp(-time / 1.55e-6))[1]
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_straight_ramp_fits_no_time_constant():
    time = np.arange(0.4e-6, 5.4e-6, 50e-9)
    with pytest.raises(SystemExit):
        model.fit_exponential(time, 3.3 + 0.4e6 * time)


# block parameters

def admittances(r_series=3.2, slope=2.0, threshold=1.4, levels=(3.3, 4.8, 5.25)):
    found = {"gate_levels": dict(zip(("on_vdd", "on", "on_high"), levels))}
    for name, level in found["gate_levels"].items():
        found[name] = 1 / complex(r_series + slope / (level - threshold), 0)
    for names in model.FIXED.values():
        found[names[0]] = complex(0, OMEGA * 1e-12)
    found["xlt"] = 1 / complex(OMEGA * 3.8e-9 / 15, OMEGA * 3.8e-9)
    found["xrbleed"] = complex(1 / 20e3, 0)
    found["off"] = complex(1 / 8e3, OMEGA * 0.2e-12)
    for code in range(8):
        capacitance = (0.26 + 0.034 * code) * 1e-12
        found[f"trim{code}"] = complex(OMEGA * capacitance / 10, OMEGA * capacitance)
    return found


def test_on_resistance_law_with_known_answer():
    parameters = model.model_parameters(admittances())
    assert parameters["VT_FIT"] == pytest.approx(1.4, rel=1e-6)
    assert parameters["R_SERIES"] == pytest.approx(3.2, rel=1e-6)
    assert parameters["R_ON"] == pytest.approx(3.2 + 2.0 / (4.8 - 1.4), rel=1e-9)
    assert parameters["L_SERIES"] == pytest.approx(3.8e-9, rel=1e-9)
    assert parameters["Q_INDUCTOR"] == pytest.approx(15.0, rel=1e-9)
    assert parameters["C_OFF"] == pytest.approx(0.2e-12, rel=1e-9)
    assert parameters["Q_TRIM3"] == pytest.approx(10.0, rel=1e-9)


def test_on_resistance_rising_with_the_gate_fails():
    found = admittances()
    found["on_vdd"], found["on_high"] = found["on_high"], found["on_vdd"]
    with pytest.raises(SystemExit):
        model.model_parameters(found)


def test_missing_block_fails():
    found = admittances()
    del found["trim5"]
    with pytest.raises(KeyError):
        model.model_parameters(found)


def test_negative_capacitance_fails():
    found = admittances()
    found["trim2"] = complex(1e-6, -1e-3)
    with pytest.raises(SystemExit):
        model.model_parameters(found)
    assert math.isfinite(model.model_parameters(admittances())["C_TRIM2"])
