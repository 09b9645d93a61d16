"""Tests of the model bench's measurement code and of rf_model against a nodal solution."""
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
    found["cbint"] = complex(0, OMEGA * 74e-15)
    found["xlt"] = 1 / complex(OMEGA * 3.8e-9 / 15, OMEGA * 3.8e-9)
    found["xrbleed"] = complex(1 / 20e3, 0)
    found["rdt"] = complex(1 / 0.13, 0)
    found["rst"] = complex(1 / 0.2, 0)
    found["lst"] = 1 / complex(0, OMEGA * 0.05e-9)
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


def test_shunt_path_and_plates_with_known_answer():
    parameters = model.model_parameters(admittances())
    assert parameters["R_DRAIN"] == pytest.approx(0.13, rel=1e-9)
    assert parameters["R_SOURCE"] == pytest.approx(0.2, rel=1e-9)
    assert parameters["L_SHUNT"] == pytest.approx(0.05e-9, rel=1e-9)
    assert parameters["C_BLOCK_PLATE"] == pytest.approx(74e-15, rel=1e-9)
    assert "C_PORT" not in parameters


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


def test_inductor_probe_goes_through_the_series_resistance():
    lines = model.probe_line("lst", ["lst", "STL", "ST", "{l_shunt}"], model.PROBE_SERIES)
    assert lines == ["vp_lst p_lst 0 dc 0 ac 1", f"rq_lst p_lst q_lst {model.PROBE_SERIES}",
                     "lst_probe q_lst 0 {l_shunt}"]
    assert model.probe_line("rdt", ["rdt", "DT", "DTS", "{r_drain}"])[1] == "rdt_probe p_rdt 0 {r_drain}"


# isolation error

def test_isolation_error_takes_the_largest_point_of_either_sign():
    assert model.isolation_error([27.0, 26.5, 26.0], [27.1, 26.2, 26.05]) == pytest.approx(0.3)
    assert model.isolation_error([26.0], [27.5]) == pytest.approx(1.5)


def test_isolation_error_needs_matching_points():
    with pytest.raises(SystemExit):
        model.isolation_error([27.0, 26.5], [27.0, 26.5, 26.0])
    with pytest.raises(SystemExit):
        model.isolation_error([], [])


# rf_core's elements

def edited_core(tmp_path, old, new):
    text = model.CORE.read_text()
    assert old in text
    path = tmp_path / "rf_core.spice"
    path.write_text(text.replace(old, new))
    return path


def test_core_holds_every_modelled_element():
    elements, _, defaults = model.core_elements()
    assert all(name in elements for names in model.FIXED.values() for name in names)
    assert sorted(defaults) == sorted(model.SHUNT_PARAMETERS)


def test_core_missing_a_plate_fails(tmp_path):
    path = edited_core(tmp_path, "cbinr DR VSS", "* cbinr DR VSS")
    with pytest.raises(SystemExit, match="cbinr"):
        model.core_elements(path)


def test_core_missing_a_shunt_parameter_fails(tmp_path):
    path = edited_core(tmp_path, " l_shunt=", " l_series=")
    with pytest.raises(SystemExit, match="l_shunt"):
        model.core_elements(path)


def test_core_element_unknown_to_the_model_fails(tmp_path):
    path = edited_core(tmp_path, "* antenna node", "xc2t TX VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12")
    with pytest.raises(SystemExit, match="xc2t"):
        model.core_elements(path)


# rf_model against a nodal solution of the same network

PARAMETERS = {
    "R_ON": 2.7, "R_SERIES": 2.0, "VGATE_FIT": 4.8, "VT_FIT": 1.37, "C_OFF": 0.3e-12, "R_OFF": 3.7e3,
    "C_BLOCK": 10e-12, "C_BLOCK_PLATE": 74e-15, "C_SOURCE": 60e-12, "C_SERIES": 10e-12,
    "C_SERIES_PLATE": 74e-15, "C_ANT": 0.94e-12, "C_WIRE": 60e-15, "R_BLEED": 20e3,
    "R_DRAIN": 0.13, "R_SOURCE": 0.13, "L_SHUNT": 0.05e-9,
    "L_SERIES": 4.0e-9, "Q_INDUCTOR": 15.0, "F_INDUCTOR": 2.45e9,
    **{f"C_TRIM{code}": (0.26 + 0.034 * code) * 1e-12 for code in range(8)},
    **{f"Q_TRIM{code}": 9.0 + code for code in range(8)},
}
BAND_HZ = [2.40e9 + 5e6 * point for point in range(17)]
Z0 = 50.0


def side_admittances(p, omega, on, code, vpump):
    """Port shunt, Cin, drain-island shunt and series arm of one side."""
    trim = p[f"C_TRIM{code}"]
    port = omega * trim / p[f"Q_TRIM{code}"] + 1j * omega * trim
    if on:
        overdrive = (p["VGATE_FIT"] - p["VT_FIT"]) / (vpump - p["VT_FIT"])
        device = p["R_SERIES"] + (p["R_ON"] - p["R_SERIES"]) * overdrive
    else:
        device = 1 / (1 / p["R_OFF"] + 1j * omega * p["C_OFF"])
    path = (p["R_DRAIN"] + device + p["R_SOURCE"] + 1j * omega * p["L_SHUNT"]
            + 1 / (1j * omega * p["C_SOURCE"]))
    drain = 1j * omega * p["C_BLOCK_PLATE"] + 1 / path
    arm = 1 / (2 * math.pi * p["F_INDUCTOR"] * p["L_SERIES"] / p["Q_INDUCTOR"]
               + 1j * omega * p["L_SERIES"] + 1 / (1j * omega * p["C_SERIES"]))
    return port, 1j * omega * p["C_BLOCK"], drain, arm


def nodal_transmit(p, freq, kept_tx, kept_rx, vpump=4.8):
    """Insertion loss TX to ANT and isolation TX to RX in transmit, nodes TX DT ANT DR RX."""
    omega = 2 * math.pi * freq
    matrix = np.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    for port, drain, on, code in ((0, 1, False, kept_tx), (4, 3, True, kept_rx)):
        shunt, block, island, arm = side_admittances(p, omega, on, code, vpump)
        branch(port, None, shunt + 1 / Z0)
        branch(port, drain, block)
        branch(drain, None, island)
        branch(drain, 2, arm)
    branch(2, None, 1 / Z0 + 1 / p["R_BLEED"]
           + 1j * omega * (2 * (p["C_ANT"] + p["C_SERIES_PLATE"]) + p["C_WIRE"]))
    current = np.zeros(5, dtype=complex)
    current[0] = 2.0 / Z0
    voltage = np.linalg.solve(matrix, current)
    return -20 * math.log10(abs(voltage[2])), -20 * math.log10(abs(voltage[4]))


def test_model_isolation_over_the_band_matches_the_nodal_solution(tmp_path):
    model.write_parameters(tmp_path / "parameters", PARAMETERS)
    isolation = model.run_band(tmp_path / "parameters", 3, 5, BAND_HZ, work=tmp_path / "work")
    expected = [nodal_transmit(PARAMETERS, freq, 3, 5)[1] for freq in BAND_HZ]
    assert isolation == pytest.approx(expected, abs=2e-6)


def test_model_loss_and_isolation_at_the_centre_match_the_nodal_solution(tmp_path):
    model.write_parameters(tmp_path / "parameters", PARAMETERS)
    modes, sweeps = model.run_model(tmp_path / "parameters", 3, 5, work=tmp_path / "work")
    loss, isolation = nodal_transmit(PARAMETERS, 2.45e9, 3, 5)
    assert modes["tx"]["loss_tx_db"] == pytest.approx(loss, abs=2e-6)
    assert modes["tx"]["isolation_db"] == pytest.approx(isolation, abs=2e-6)
    assert sweeps["tx"][3][0] == pytest.approx(nodal_transmit(PARAMETERS, 2.45e9, 3, 4)[0], abs=2e-6)


def test_model_band_on_other_points_fails(tmp_path):
    model.write_parameters(tmp_path / "parameters", PARAMETERS)
    uneven = [2.40e9, 2.41e9, 2.45e9]
    with pytest.raises(SystemExit, match="not at the transistors"):
        model.run_band(tmp_path / "parameters", 3, 5, uneven, work=tmp_path / "work")
