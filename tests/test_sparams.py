import numpy as np
import pytest
import skrf

from wendle_meas.raw import read_raw
from wendle_meas.sparams import (
    network_from_excitations,
    transmission_db,
    worst_return_loss_db,
    worst_transmission_db,
)

Z0 = 50.0


def series_resistor_runs(freq, resistance, emf):
    # port node voltages with one port driven through Z0 and the other terminated in Z0
    current = emf / (2 * Z0 + resistance)
    near = np.full(freq.shape, emf - current * Z0, dtype=complex)
    far = np.full(freq.shape, current * Z0, dtype=complex)
    return [{"p1": near, "p2": far}, {"p1": far, "p2": near}]


def test_series_resistor():
    freq = np.array([1e9, 2e9, 3e9])
    emf = 0.4
    ntw = network_from_excitations(freq, series_resistor_runs(freq, 50.0, emf), ["p1", "p2"], emf)

    assert ntw.port_names == ["p1", "p2"]
    assert ntw.s[:, 0, 0] == pytest.approx(1 / 3)
    assert ntw.s[:, 1, 0] == pytest.approx(2 / 3)
    assert transmission_db(ntw, "p2", "p1", 2.45e9) == pytest.approx(-20 * np.log10(2 / 3))
    assert worst_return_loss_db(ntw, "p1", (2.4e9, 2.48e9)) == pytest.approx(20 * np.log10(3))

    # independent reference from scikit-rf's own lumped element
    media = skrf.media.DefinedGammaZ0(frequency=ntw.frequency, z0=Z0)
    assert np.allclose(ntw.s, media.resistor(50.0).s)


def test_attenuator_from_ngspice(cases):
    runs, freq = [], None
    for port in ("p1", "p2"):
        waves = read_raw(cases / f"attenuator_{port}.raw")
        freq = waves["frequency"]
        runs.append({"p1": waves["v(p1)"], "p2": waves["v(p2)"]})
    ntw = network_from_excitations(freq, runs, ["p1", "p2"], emf=1.0)

    assert transmission_db(ntw, "p2", "p1", 2.45e9) == pytest.approx(3.0, abs=1e-6)
    assert transmission_db(ntw, "p1", "p2", 2.45e9) == pytest.approx(3.0, abs=1e-6)
    assert worst_return_loss_db(ntw, "p1", (2.4e9, 2.48e9)) > 100
    assert worst_return_loss_db(ntw, "p2", (2.4e9, 2.48e9)) > 100


def three_port():
    # a non-reciprocal network, so a swapped port order shows up in every figure
    freq = np.linspace(2.30e9, 2.60e9, 7)
    names = ["tx", "ant", "rx"]
    target = np.zeros((freq.size, 3, 3), dtype=complex)
    target[:, 1, 0] = 0.9 * np.exp(-1j * 0.5)
    target[:, 0, 1] = 0.5
    target[:, 2, 0] = 0.05 + 0.1 * (freq - 2.3e9) / 0.3e9
    target[:, 0, 2] = 0.01
    target[:, 0, 0] = 0.2 * np.exp(1j * 1.0)
    target[:, 1, 1] = 0.3 * (2.6e9 - freq) / 0.3e9
    target[:, 2, 2] = 0.1
    emf = 2.0
    runs = []
    for driven in range(3):
        voltages = emf / 2 * target[:, :, driven]
        voltages[:, driven] += emf / 2
        runs.append({name: voltages[:, index] for index, name in enumerate(names)})
    return freq, runs, names, emf, target


def test_port_order_and_direction():
    freq, runs, names, emf, target = three_port()
    ntw = network_from_excitations(freq, runs, names, emf)
    assert np.allclose(ntw.s, target)
    assert transmission_db(ntw, "ant", "tx", 2.45e9) == pytest.approx(-20 * np.log10(0.9))
    assert transmission_db(ntw, "tx", "ant", 2.45e9) == pytest.approx(-20 * np.log10(0.5))
    assert transmission_db(ntw, "tx", "rx", 2.45e9) == pytest.approx(40.0)


def test_interpolation_between_points():
    freq, runs, names, emf, _ = three_port()
    ntw = network_from_excitations(freq, runs, names, emf)
    # |S(rx, tx)| is linear in frequency, so interpolation is exact off the grid
    expected = 0.05 + 0.1 * (2.47e9 - 2.3e9) / 0.3e9
    assert transmission_db(ntw, "rx", "tx", 2.47e9) == pytest.approx(-20 * np.log10(expected))


def test_worst_isolation_at_high_edge():
    freq, runs, names, emf, _ = three_port()
    ntw = network_from_excitations(freq, runs, names, emf)
    leak = 0.05 + 0.1 * (2.48e9 - 2.3e9) / 0.3e9
    assert worst_transmission_db(ntw, "rx", "tx", (2.41e9, 2.48e9)) == pytest.approx(
        -20 * np.log10(leak)
    )


def test_worst_isolation_at_low_edge():
    freq = np.linspace(2.30e9, 2.60e9, 7)
    leak = 0.15 - 0.1 * (freq - 2.3e9) / 0.3e9
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = leak
    s[:, 0, 1] = leak
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                       port_names=["tx", "rx"])
    expected = 0.15 - 0.1 * (2.41e9 - 2.3e9) / 0.3e9
    assert worst_transmission_db(ntw, "rx", "tx", (2.41e9, 2.48e9)) == pytest.approx(
        -20 * np.log10(expected)
    )


def test_worst_isolation_inside_band():
    freq = np.array([2.30e9, 2.40e9, 2.44e9, 2.46e9, 2.50e9])
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = [0.01, 0.02, 0.08, 0.03, 0.01]
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                       port_names=["tx", "rx"])
    assert worst_transmission_db(ntw, "rx", "tx", (2.41e9, 2.48e9)) == pytest.approx(
        -20 * np.log10(0.08)
    )


def test_worst_return_loss_both_edges():
    freq, runs, names, emf, _ = three_port()
    ntw = network_from_excitations(freq, runs, names, emf)
    # |S(ant, ant)| falls with frequency, worst at the low edge
    low = 0.3 * (2.6e9 - 2.41e9) / 0.3e9
    assert worst_return_loss_db(ntw, "ant", (2.41e9, 2.48e9)) == pytest.approx(-20 * np.log10(low))

    s = ntw.s.copy()
    s[:, 1, 1] = s[::-1, 1, 1]
    flipped = skrf.Network(frequency=ntw.frequency, s=s, z0=Z0, port_names=names)
    high = 0.3 * (2.48e9 - 2.3e9) / 0.3e9
    assert worst_return_loss_db(flipped, "ant", (2.41e9, 2.48e9)) == pytest.approx(
        -20 * np.log10(high)
    )


def test_band_outside_data_fails():
    freq, runs, names, emf, _ = three_port()
    ntw = network_from_excitations(freq, runs, names, emf)
    with pytest.raises(ValueError):
        transmission_db(ntw, "ant", "tx", 2.7e9)
    with pytest.raises(ValueError):
        worst_transmission_db(ntw, "rx", "tx", (2.2e9, 2.48e9))
    with pytest.raises(ValueError):
        worst_return_loss_db(ntw, "ant", (2.48e9, 2.41e9))
    with pytest.raises(ValueError):
        transmission_db(ntw, "ant", "bogus", 2.45e9)


def test_bad_excitations_fail():
    freq, runs, names, emf, _ = three_port()

    missing = [dict(run) for run in runs]
    del missing[1]["rx"]
    with pytest.raises(ValueError, match="no voltage"):
        network_from_excitations(freq, missing, names, emf)

    renamed = [dict(run) for run in runs]
    renamed[0]["antenna"] = renamed[0].pop("ant")
    with pytest.raises(ValueError):
        network_from_excitations(freq, renamed, names, emf)

    with pytest.raises(ValueError, match="shape"):
        short = [dict(run) for run in runs]
        short[2]["tx"] = short[2]["tx"][:-1]
        network_from_excitations(freq, short, names, emf)

    with pytest.raises(ValueError, match="NaN"):
        nan = [dict(run) for run in runs]
        nan[0]["ant"] = nan[0]["ant"].copy()
        nan[0]["ant"][3] = np.nan
        network_from_excitations(freq, nan, names, emf)

    with pytest.raises(ValueError):
        network_from_excitations(freq, runs[:2], names, emf)
