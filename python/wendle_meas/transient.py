"""Waveform figures for transient benches: fundamental, power, compression, settling, ripple, stress."""

import math

import numpy as np


def _waveform(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("time and waveform must be real numeric arrays") from None
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time {t.shape} and waveform {v.shape} must be 1-D of one length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _finite(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} must be finite")
    return value


def fundamental(t, v, f0, cycles):
    t, v = _waveform(t, v)
    f0 = _finite(f0, "f0")
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    cycles = int(cycles)

    period = 1.0 / f0
    t_stop = t[-1]
    t_start = t_stop - cycles * period
    if t_start < t[0] - 1e-9 * period:
        raise ValueError(
            f"record of {t[-1] - t[0]:.4g} s is shorter than {cycles} periods of {period:.4g} s"
        )
    t_start = max(t_start, t[0])

    # resample at least 64 points a period, more when the simulator stepped finer
    in_window = np.count_nonzero(t >= t_start)
    per_period = max(64, int(math.ceil(in_window / cycles)))
    count = cycles * per_period
    samples = t_start + (t_stop - t_start) * np.arange(count) / count
    resampled = np.interp(samples, t, v)

    # phase is referred to t = 0
    return complex(2.0 / count * np.sum(resampled * np.exp(-2j * np.pi * f0 * samples)))


def power_dbm(vpeak, r=50.0):
    r = _finite(r, "r")
    if r <= 0:
        raise ValueError("r must be positive")
    magnitude = np.abs(np.asarray(vpeak))
    with np.errstate(divide="ignore"):
        power = 10.0 * np.log10(magnitude**2 / (2.0 * r) / 1e-3)
    return float(power) if np.ndim(power) == 0 else power


def available_power_to_emf(p_dbm, r=50.0):
    r = _finite(r, "r")
    if r <= 0:
        raise ValueError("r must be positive")
    power = 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)
    emf = np.sqrt(8.0 * r * power)
    return float(emf) if np.ndim(emf) == 0 else emf


def _curve(x, y, names=("x", "y"), least=2):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{names[0]} and {names[1]} must be numeric") from None
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{names[0]} and {names[1]} must be 1-D of one length")
    if x.size < least:
        raise ValueError(f"a curve needs at least {least} point{'s' if least > 1 else ''}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{names[0]} or {names[1]} contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{names[0]} must be strictly increasing")
    return x, y


def _gain_curve(pin_dbm, pout_dbm):
    pin, pout = _curve(pin_dbm, pout_dbm, ("pin_dbm", "pout_dbm"))
    gain = pout - pin
    return pin, gain[0] - gain


def crossing(x, y, level):
    """First x at which y reaches level, linear between the points either side; None if it never does."""
    x, y = _curve(x, y, least=1)
    level = _finite(level, "level")
    reached = np.nonzero(y >= level)[0]
    if reached.size == 0:
        return None
    upper = reached[0]
    if upper == 0:
        raise ValueError(f"the curve already reaches {level:g} at its first point")
    lower = upper - 1
    fraction = (level - y[lower]) / (y[upper] - y[lower])
    return float(x[lower] + fraction * (x[upper] - x[lower]))


def compression(pin_dbm, pout_dbm, at_dbm):
    pin, drop = _gain_curve(pin_dbm, pout_dbm)
    at_dbm = _finite(at_dbm, "at_dbm")
    if at_dbm < pin[0] or at_dbm > pin[-1]:
        raise ValueError(f"{at_dbm} dBm is outside the swept {pin[0]} to {pin[-1]} dBm")
    return float(np.interp(at_dbm, pin, drop))


def p1db(pin_dbm, pout_dbm):
    pin, drop = _gain_curve(pin_dbm, pout_dbm)
    return crossing(pin, drop, 1.0)


def input_at_level(pin_dbm, peak, level):
    """Input power at which a peak voltage first reaches level, or None.

    We interpolate against the input's amplitude rather than its power in dBm, because a pair's peak
    is close to a straight line in the drive amplitude and far from one in dBm.
    """
    pin, peak = _curve(pin_dbm, peak, ("pin_dbm", "peak"), least=1)
    found = crossing(10.0 ** (pin / 20.0), peak, level)
    return None if found is None else float(20.0 * np.log10(found))


def search_input(measure, known, estimate, top, step=6.0, refinements=1, resolution=0.1):
    """Extends a power sweep until estimate finds a crossing, then runs again near that crossing.

    known maps input power to a measured value, and measure(p_dbm) gives the value of a new point.
    Points are added every step dB above the highest known one, ending at top, until
    estimate(powers, values) returns a crossing. Then up to refinements points are run at the
    estimate, rounded to resolution, each one stopping the search when it falls on a point already
    run. Returns every point, known and new, as {p_dbm: value}.
    """
    points = {_finite(p, "known power"): value for p, value in dict(known).items()}
    if not points:
        raise ValueError("a search needs at least one known point")
    top = _finite(top, "top")
    step = _finite(step, "step")
    resolution = _finite(resolution, "resolution")
    if step <= 0 or resolution <= 0:
        raise ValueError("step and resolution must be positive")
    if int(refinements) != refinements or refinements < 0:
        raise ValueError("refinements must be a whole number, zero or more")

    def current():
        powers = sorted(points)
        return estimate(powers, [points[p] for p in powers])

    def run(p_dbm):
        points[p_dbm] = measure(p_dbm)
        return current()

    found = current()
    while found is None and max(points) < top:
        found = run(min(max(points) + step, top))

    for _ in range(int(refinements)):
        if found is None:
            break
        # rounded, so that run folders and printed points stay readable
        target = round(round(found / resolution) * resolution, 9)
        if min(abs(target - p) for p in points) < resolution / 2:
            break
        found = run(target)
    return points


def _time_mean(t, v):
    span = t[-1] - t[0]
    if span <= 0:
        return float(np.mean(v))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / span)


def settle_time(t, v, t0, tol=0.02, final=None, final_window=None):
    t, v = _waveform(t, v)
    t0 = _finite(t0, "t0")
    tol = _finite(tol, "tol")
    if tol <= 0:
        raise ValueError("tol must be positive")
    if t0 < t[0] or t0 >= t[-1]:
        raise ValueError(f"t0 = {t0} s is outside the record ({t[0]} to {t[-1]} s)")

    after = t > t0
    times = np.concatenate([[t0], t[after]])
    values = np.concatenate([[np.interp(t0, t, v)], v[after]])

    if final is None:
        if final_window is None:
            final_window = 0.1 * (t[-1] - t0)
        final_window = _finite(final_window, "final_window")
        if final_window <= 0 or final_window > t[-1] - t0:
            raise ValueError("final_window must be positive and lie after t0")
        window_start = t[-1] - final_window
        inside = times > window_start
        window_times = np.concatenate([[window_start], times[inside]])
        window_values = np.concatenate([[np.interp(window_start, times, values)], values[inside]])
        final = _time_mean(window_times, window_values)
    final = _finite(final, "final")
    if final == 0:
        raise ValueError("a relative tolerance needs a non-zero final value")
    band = tol * abs(final)

    error = np.abs(values - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise ValueError(f"waveform never settles within {tol:g} of {final:.6g}")

    # the last excursion leaves the band on the segment after it
    edge = final + math.copysign(band, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t0)


def ripple_pct(t, v, t_start, t_stop):
    t, v = _waveform(t, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop < t_start:
        raise ValueError("t_stop is before t_start")
    inside = (t >= t_start) & (t <= t_stop)
    if not np.any(inside):
        raise ValueError(f"no samples between {t_start} and {t_stop} s")
    window_times, window_values = t[inside], v[inside]
    mean = _time_mean(window_times, window_values)
    if mean == 0:
        raise ValueError("ripple of a zero-mean waveform is undefined")
    return float((window_values.max() - window_values.min()) / mean * 100.0)


def pair_peaks(waves, pairs):
    """Largest |v(a) - v(b)| of every node pair, as {(a, b): volts} in the pairs' order."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no node pairs given")
    length = None
    peaks = {}
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"{pair!r} is not a node pair")
        node_a, node_b = pair
        for node in (node_a, node_b):
            if node not in waves:
                raise ValueError(f"no waveform for node {node!r}")
        wave_a = np.asarray(waves[node_a], dtype=float)
        wave_b = np.asarray(waves[node_b], dtype=float)
        if length is None:
            length = wave_a.shape
        if wave_a.shape != length or wave_b.shape != length or wave_a.ndim != 1 or wave_a.size == 0:
            raise ValueError(f"waveforms of {node_a!r} and {node_b!r} are not on one time base")
        difference = np.abs(wave_a - wave_b)
        if not np.all(np.isfinite(difference)):
            raise ValueError(f"waveforms of {node_a!r} or {node_b!r} contain NaN or infinity")
        peaks[node_a, node_b] = float(difference.max())
    return peaks


def max_pair_voltage(waves, pairs):
    peaks = pair_peaks(waves, pairs)
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def first_pair_at_level(pin_dbm, peaks, level):
    """Lowest input power at which any pair's peak reaches level, and that pair; None if none does.

    peaks holds one {pair: volts} of pair_peaks for each input power. Each pair is interpolated
    on its own, because the largest pair can change between two points and the largest peak then
    bends where no point was run.
    """
    peaks = list(peaks)
    if not peaks or any(set(run) != set(peaks[0]) for run in peaks):
        raise ValueError("every input power needs the peaks of one and the same set of pairs")
    found = None
    for pair in peaks[0]:
        power = input_at_level(pin_dbm, [run[pair] for run in peaks], level)
        if power is not None and (found is None or power < found[0]):
            found = (power, pair)
    return found
