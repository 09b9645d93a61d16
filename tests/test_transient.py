import numpy as np
import pytest

from wendle_meas.raw import read_raw
from wendle_meas.transient import (
    available_power_to_emf,
    compression,
    crossing,
    first_pair_at_level,
    fundamental,
    input_at_level,
    max_pair_voltage,
    p1db,
    pair_peaks,
    power_dbm,
    ripple_pct,
    search_input,
    settle_time,
)

F0 = 2.45e9
PERIOD = 1 / F0


def jittered_time(periods, per_period=200, seed=7):
    rng = np.random.default_rng(seed)
    step = PERIOD / per_period
    count = periods * per_period
    time = np.arange(count + 1) * step
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * step
    return time


# fundamental

def test_fundamental_amplitude_and_phase():
    time = jittered_time(10)
    phase = np.deg2rad(40.0)
    wave = 0.3 + 0.7 * np.cos(2 * np.pi * F0 * time + phase) + 0.1 * np.cos(4 * np.pi * F0 * time)
    amplitude = fundamental(time, wave, F0, 6)
    assert abs(amplitude) == pytest.approx(0.7, rel=1e-3)
    assert np.rad2deg(np.angle(amplitude)) == pytest.approx(40.0, abs=0.1)


def test_fundamental_uses_last_periods_only():
    time = jittered_time(10)
    envelope = np.where(time < 5 * PERIOD, 2.0, 0.7)
    wave = envelope * np.sin(2 * np.pi * F0 * time)
    amplitude = fundamental(time, wave, F0, 4)
    assert abs(amplitude) == pytest.approx(0.7, rel=1e-3)
    # a sine lags the cosine reference by 90 degrees
    assert np.rad2deg(np.angle(amplitude)) == pytest.approx(-90.0, abs=0.1)


def test_fundamental_sparse_uneven_steps():
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate([[0.0, 8 * PERIOD], rng.uniform(0, 8 * PERIOD, 600)]))
    wave = 1.5 * np.cos(2 * np.pi * F0 * time - 1.0)
    amplitude = fundamental(time, wave, F0, 8)
    assert abs(amplitude) == pytest.approx(1.5, rel=1e-2)
    assert np.angle(amplitude) == pytest.approx(-1.0, abs=0.01)


def test_fundamental_short_record_fails():
    time = jittered_time(3)
    wave = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(ValueError, match="shorter"):
        fundamental(time, wave, F0, 4)
    with pytest.raises(ValueError):
        fundamental(time, np.where(time > PERIOD, np.nan, wave), F0, 2)


# power

def test_power_and_emf():
    assert power_dbm(1.0) == pytest.approx(10.0)
    assert power_dbm(1j) == pytest.approx(10.0)
    assert power_dbm(0.1, r=100.0) == pytest.approx(10 * np.log10(0.05))
    assert available_power_to_emf(10.0) == pytest.approx(2.0)
    assert available_power_to_emf(0.0) == pytest.approx(np.sqrt(0.4))
    for p_dbm in (-10.0, 18.0, 27.0):
        emf = available_power_to_emf(p_dbm, r=75.0)
        assert power_dbm(emf / 2, r=75.0) == pytest.approx(p_dbm)


# compression

def sweep_with_knee():
    pin = np.arange(0.0, 25.0, 2.0)
    drop = np.where(pin > 14.0, 0.3 * (pin - 14.0), 0.0)
    return pin, pin + 10.0 - drop


def test_compression_and_p1db():
    pin, pout = sweep_with_knee()
    assert compression(pin, pout, 0.0) == pytest.approx(0.0)
    assert compression(pin, pout, 15.0) == pytest.approx(0.3)
    assert compression(pin, pout, 17.0) == pytest.approx(0.9)
    assert p1db(pin, pout) == pytest.approx(14.0 + 1.0 / 0.3)


def test_p1db_not_reached():
    pin, pout = sweep_with_knee()
    assert p1db(pin[:9], pout[:9]) is None
    # gain expansion is not compression
    assert p1db(pin, 2 * pin) is None


def test_p1db_of_cubic_amplifier():
    # y = a1 x - a3 x^3 loses 1 dB at A^2 = 4/3 (1 - 10^(-1/20)) a1 / a3
    a1, a3 = 4.0, 4.0
    time = jittered_time(4, per_period=128)
    pin, pout = [], []
    for p_dbm in np.arange(-20.0, 6.01, 0.5):
        amplitude = available_power_to_emf(p_dbm) / 2
        x = amplitude * np.cos(2 * np.pi * F0 * time)
        y = a1 * x - a3 * x**3
        pin.append(p_dbm)
        pout.append(power_dbm(fundamental(time, y, F0, 4)))
    expected = power_dbm(np.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3))
    assert p1db(pin, pout) == pytest.approx(expected, abs=0.05)


def test_compression_bad_sweeps_fail():
    pin, pout = sweep_with_knee()
    with pytest.raises(ValueError):
        compression(pin, pout, 30.0)
    with pytest.raises(ValueError):
        compression(pin, pout, -1.0)
    with pytest.raises(ValueError):
        compression(pin[:1], pout[:1], 0.0)
    with pytest.raises(ValueError):
        p1db(pin[::-1], pout[::-1])
    with pytest.raises(ValueError):
        p1db(pin, np.where(pin == 10.0, np.nan, pout))


# crossings and searches

def test_crossing_interpolates_the_first_rise():
    assert crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 1.2, 0.2], 1.0) == pytest.approx(1.75)
    assert crossing([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.0) == pytest.approx(1.0)
    assert crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 1.0) is None
    assert crossing([5.0], [0.2], 1.0) is None


def test_crossing_bad_curves_fail():
    with pytest.raises(ValueError, match="first point"):
        crossing([0.0, 1.0], [1.5, 2.0], 1.0)
    with pytest.raises(ValueError, match="increasing"):
        crossing([1.0, 0.0], [0.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        crossing([], [], 1.0)
    with pytest.raises(ValueError):
        crossing([0.0, 1.0], [0.0, 2.0], np.nan)


def pair_peak(p_dbm, offset=3.3, slope=1.7):
    """A pair's peak that is a level plus a swing in proportion to the drive, 1 at 18 dBm."""
    return offset + slope * 10.0 ** ((np.asarray(p_dbm, dtype=float) - 18.0) / 20.0)


def test_input_at_level_is_exact_for_a_drive_proportional_peak():
    expected = 18.0 + 20.0 * np.log10((5.5 - 3.3) / 1.7)
    assert input_at_level([18.0, 24.0], pair_peak([18.0, 24.0]), 5.5) == pytest.approx(expected)
    assert input_at_level([18.0, 24.0], pair_peak([18.0, 24.0]), 9.0) is None
    with pytest.raises(ValueError, match="first point"):
        input_at_level([18.0, 24.0], pair_peak([18.0, 24.0]), 4.0)


def peaks_of(p_dbm):
    """An on switch's gate pair near VPUMP and an off switch's pair that swings with the drive."""
    return {("dr", "g_on"): 5.36 + 0.002 * (p_dbm - 18.0), ("st", "g_off"): float(pair_peak(p_dbm))}


def test_first_pair_at_level_takes_each_pair_on_its_own():
    pins = [18.0, 24.0]
    found = first_pair_at_level(pins, [peaks_of(p) for p in pins], 5.5)
    assert found[0] == pytest.approx(18.0 + 20.0 * np.log10(2.2 / 1.7))
    assert found[1] == ("st", "g_off")

    # interpolating the largest pair across the bend would put the crossing lower
    largest = [max(peaks_of(p).values()) for p in pins]
    assert input_at_level(pins, largest, 5.5) < found[0] - 0.3

    assert first_pair_at_level(pins, [peaks_of(p) for p in pins], 20.0) is None


def test_first_pair_at_level_needs_one_set_of_pairs():
    runs = [peaks_of(18.0), {("dr", "g_on"): 5.4}]
    with pytest.raises(ValueError, match="same set"):
        first_pair_at_level([18.0, 24.0], runs, 5.5)
    with pytest.raises(ValueError):
        first_pair_at_level([], [], 5.5)


def record(function):
    """A measure for search_input that keeps the powers it was called at."""
    calls = []

    def measure(p_dbm):
        calls.append(p_dbm)
        return function(p_dbm)

    return measure, calls


def voltage_estimate(pins, values):
    return input_at_level(pins, values, 5.5)


def test_search_climbs_then_refines_once_at_the_estimate():
    measure, calls = record(lambda p: float(pair_peak(p)))
    points = search_input(measure, {18.0: float(pair_peak(18.0))}, voltage_estimate, 30.0,
                          step=6.0, refinements=1)
    assert calls == [24.0, pytest.approx(20.2)]
    assert sorted(points) == pytest.approx([18.0, 20.2, 24.0])
    pins = sorted(points)
    expected = 18.0 + 20.0 * np.log10(2.2 / 1.7)
    assert voltage_estimate(pins, [points[p] for p in pins]) == pytest.approx(expected)


def test_search_stops_refining_on_a_point_already_run():
    measure, calls = record(lambda p: float(pair_peak(p)))
    search_input(measure, {18.0: float(pair_peak(18.0))}, voltage_estimate, 30.0, refinements=3)
    assert calls == [24.0, pytest.approx(20.2)]


def test_search_ends_at_the_top_when_never_reached():
    measure, calls = record(lambda p: float(pair_peak(p, slope=0.1)))
    points = search_input(measure, {18.0: float(pair_peak(18.0, slope=0.1))}, voltage_estimate, 29.0)
    assert calls == [24.0, 29.0]
    assert max(points) == 29.0


def test_search_refines_p1db_of_a_steep_drop():
    # 0.05 dB of compression at 24 dBm, ten times as much every 4 dB
    def pout(p_dbm):
        return p_dbm - 1.4 - 0.05 * 10.0 ** ((p_dbm - 24.0) / 4.0)

    expected = 24.0 + 4.0 * np.log10(1.0 / 0.05)
    known = {p: pout(p) for p in (0.0, 6.0, 12.0, 18.0, 24.0)}
    errors = []
    for refinements in (1, 2):
        measure, calls = record(pout)
        points = search_input(measure, known, p1db, 30.0, refinements=refinements)
        assert calls[0] == 30.0 and len(calls) == 1 + refinements
        assert all(24.0 < p < 30.0 for p in calls[1:])
        pins = sorted(points)
        errors.append(p1db(pins, [points[p] for p in pins]) - expected)

    # the chord lies above a drop that bends upward, so the estimate stays low
    assert -0.5 < errors[0] < 0.0
    assert errors[0] < errors[1] < 0.0


def test_search_refines_inside_known_points_without_climbing():
    measure, calls = record(lambda p: float(pair_peak(p)))
    known = {p: float(pair_peak(p)) for p in (18.0, 24.0)}
    search_input(measure, known, voltage_estimate, 30.0, refinements=1)
    assert calls == [pytest.approx(20.2)]


def test_search_bad_settings_fail():
    measure, _ = record(lambda p: 0.0)
    with pytest.raises(ValueError):
        search_input(measure, {}, voltage_estimate, 30.0)
    with pytest.raises(ValueError):
        search_input(measure, {18.0: 0.0}, voltage_estimate, 30.0, step=0.0)
    with pytest.raises(ValueError):
        search_input(measure, {18.0: 0.0}, voltage_estimate, 30.0, refinements=-1)
    with pytest.raises(ValueError):
        search_input(measure, {18.0: 0.0}, voltage_estimate, 30.0, refinements=0.5)


# settling

def uneven_time(t_stop, count, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, t_stop], rng.uniform(0.0, t_stop, count)]))


def test_settle_rising_exponential():
    t0, tau = 1e-6, 0.4e-6
    time = uneven_time(t0 + 20 * tau, 4000)
    wave = np.where(time > t0, 5.0 * (1 - np.exp(-(time - t0) / tau)), 0.0)
    expected = tau * np.log(50)
    assert settle_time(time, wave, t0, final=5.0) == pytest.approx(expected, rel=2e-3)
    assert settle_time(time, wave, t0, final_window=2 * tau) == pytest.approx(expected, rel=2e-3)
    assert settle_time(time, wave, t0, tol=0.01, final=5.0) == pytest.approx(
        tau * np.log(100), rel=2e-3
    )


def test_settle_falling_exponential():
    t0, tau = 0.5e-6, 0.2e-6
    time = uneven_time(t0 + 25 * tau, 4000)
    wave = np.where(time > t0, 5.0 + 3.0 * np.exp(-(time - t0) / tau), 8.0)
    assert settle_time(time, wave, t0) == pytest.approx(tau * np.log(30), rel=2e-3)


def test_settle_after_overshoot():
    # the last excursion leaves through the upper edge at 1.02
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 6.0])
    wave = np.array([5.0, 0.0, 1.2, 1.0, 1.0, 1.0])
    assert settle_time(time, wave, 1.0, final=1.0) == pytest.approx(1.0 + 0.9 * 2.0)
    # and through the lower edge at 0.98 when the wave undershoots
    assert settle_time(time, 2.0 - wave, 1.0, final=1.0) == pytest.approx(1.0 + 0.9 * 2.0)


def test_settle_on_ngspice_step(cases):
    waves = read_raw(cases / "rc_tran.raw")
    # 1 us time constant, step at 1 us
    measured = settle_time(waves["time"], waves["v(out)"], 1e-6, final=1.0)
    assert measured == pytest.approx(np.log(50) * 1e-6, rel=3e-3)


def test_settle_failures():
    time = np.linspace(0.0, 1.0, 101)
    ramp = 1.0 + time
    with pytest.raises(ValueError, match="never settles"):
        settle_time(time, ramp, 0.1, final=1.5)
    with pytest.raises(ValueError, match="outside"):
        settle_time(time, ramp, 1.5, final=2.0)
    with pytest.raises(ValueError, match="outside"):
        settle_time(time, ramp, -0.1, final=2.0)
    with pytest.raises(ValueError):
        settle_time(time, np.where(time > 0.5, np.nan, ramp), 0.1, final=2.0)


# ripple

def test_ripple():
    time = jittered_time(12)
    wave = 5.0 + 0.05 * np.sin(2 * np.pi * F0 * time)
    wave[time < 2 * PERIOD] = 0.0
    assert ripple_pct(time, wave, 2 * PERIOD, 12 * PERIOD) == pytest.approx(2.0, rel=1e-3)
    assert ripple_pct(time, 2 * wave, 2 * PERIOD, 12 * PERIOD) == pytest.approx(2.0, rel=1e-3)


def test_ripple_empty_window_fails():
    time = jittered_time(2)
    wave = np.full(time.shape, 5.0)
    with pytest.raises(ValueError, match="no samples"):
        ripple_pct(time, wave, 3 * PERIOD, 4 * PERIOD)


# device stress

def test_max_pair_voltage_either_order():
    time = np.linspace(0.0, 1.0, 50)
    waves = {
        "drain": 3.0 + np.sin(2 * np.pi * time),
        "gate": np.full(time.shape, 5.0),
        "source": np.full(time.shape, 0.5),
        "bulk": np.zeros(time.shape),
    }
    pairs = [("gate", "source"), ("drain", "gate")]
    voltage, pair = max_pair_voltage(waves, pairs)
    assert voltage == pytest.approx(4.5)
    assert pair == ("gate", "source")

    voltage, pair = max_pair_voltage(waves, [("drain", "bulk"), ("gate", "source")])
    assert voltage == pytest.approx(4.5)
    assert pair == ("gate", "source")

    # a large negative difference counts by its magnitude
    voltage, pair = max_pair_voltage(waves, [("bulk", "drain"), ("source", "drain")])
    assert voltage == pytest.approx(4.0, abs=1e-3)
    assert pair == ("bulk", "drain")


def test_pair_peaks_of_every_pair():
    time = np.linspace(0.0, 1.0, 50)
    waves = {"a": np.sin(2 * np.pi * time), "b": np.full(time.shape, 2.0), "0": np.zeros(time.shape)}
    peaks = pair_peaks(waves, [("b", "0"), ("a", "b"), ("a", "0")])
    assert list(peaks) == [("b", "0"), ("a", "b"), ("a", "0")]
    assert peaks["b", "0"] == pytest.approx(2.0)
    assert peaks["a", "b"] == pytest.approx(3.0, abs=1e-2)
    assert peaks["a", "0"] == pytest.approx(1.0, abs=1e-2)
    with pytest.raises(ValueError, match="no node pairs"):
        pair_peaks(waves, [])


def test_max_pair_voltage_unknown_node_fails():
    waves = {"a": np.zeros(3), "b": np.ones(3)}
    with pytest.raises(ValueError, match="no waveform"):
        max_pair_voltage(waves, [("a", "b"), ("a", "c")])
    with pytest.raises(ValueError):
        max_pair_voltage({"a": np.zeros(3), "b": np.ones(4)}, [("a", "b")])
