import numpy as np


# INPUT CHECKS

def _trace(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time has shape {t.shape} but {name} has shape {v.shape}")
    if t.size < 2:
        raise ValueError(f"{t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"time or {name} is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _edge_list(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} edges are not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} edges are not strictly increasing")
    return values


def _count(value, name, least=1):
    value = float(value)
    if not np.isfinite(value) or value != int(value) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}")
    return int(value)


def _band_table(bands, least):
    table = np.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("bands must be (f_min, f_max) pairs")
    if len(table) < least:
        raise ValueError(f"{len(table)} bands, at least {least} are needed")
    if not np.all(np.isfinite(table)):
        raise ValueError("a band edge is not finite")
    if np.any(table[:, 1] <= table[:, 0]):
        raise ValueError("a band has f_max <= f_min")
    return table


def _cycle_window(t, frequency, t_start, cycles):
    frequency = _finite(frequency, "frequency")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    cycles = _count(cycles, "cycles")
    t_start = _finite(t_start, "t_start")
    t_stop = t_start + cycles / frequency
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")
    return t_start, t_stop


# EDGES AND FREQUENCY

def edges(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly between samples.

    A sample at or above level counts as high, so a rising edge goes from below to at-or-above
    and a falling edge from at-or-above to below.
    """
    t, v = _trace(t, v)
    level = _finite(level, "level")

    high = v >= level
    if rising:
        start = np.flatnonzero(~high[:-1] & high[1:])
    else:
        start = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[start], t[start + 1]
    v0, v1 = v[start], v[start + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency in Hz over the rising edges that fall in [t_start, t_stop]."""
    times = edges(t, v, level, rising=True)
    if t_start is not None:
        times = times[times >= _finite(t_start, "t_start")]
    if t_stop is not None:
        times = times[times <= _finite(t_stop, "t_stop")]
    if times.size < 3:
        raise ValueError(f"{times.size} rising edges in the window, at least 3 are needed")
    return (times.size - 1) / (times[-1] - times[0])


def hysteresis_edges(t, v, low, high, rising=True):
    """Times at which v passes the midpoint of low and high, once for each swing from below low to above high.

    Each edge is the last midpoint crossing before v goes past high, so ringing between the two
    levels adds no edge. A falling edge is a swing from above high to below low.
    """
    t, v = _trace(t, v)
    low = _finite(low, "low")
    high = _finite(high, "high")
    if not low < high:
        raise ValueError("low must be below high")
    if not rising:
        v, low, high = -v, -high, -low
    middle = 0.5 * (low + high)

    found = []
    armed = v[0] < low
    start = 0
    for index in range(1, v.size):
        if armed and v[index] > high:
            for back in range(index, start, -1):
                if v[back - 1] < middle <= v[back]:
                    fraction = (middle - v[back - 1]) / (v[back] - v[back - 1])
                    found.append(t[back - 1] + fraction * (t[back] - t[back - 1]))
                    break
            armed = False
        elif not armed and v[index] < low:
            armed = True
            start = index
    return np.array(found)


def last_edge_before(times, moment):
    """Last of the edge times that lies strictly before moment."""
    times = _edge_list(times, "candidate")
    moment = _finite(moment, "moment")
    earlier = times[times < moment]
    if earlier.size == 0:
        raise ValueError(f"no edge before {moment:.4e} s")
    return float(earlier[-1])


def division_ratio(input_edges, output_edges):
    """Mean count of input edges in each output period, over [first output edge, last output edge)."""
    inputs = _edge_list(input_edges, "input")
    outputs = _edge_list(output_edges, "output")
    if outputs.size < 2:
        raise ValueError("at least 2 output edges are needed")
    count = np.count_nonzero((inputs >= outputs[0]) & (inputs < outputs[-1]))
    return count / (outputs.size - 1)


def divides(t, v, frequency, ratio, t_start, low, high):
    """True when v, from t_start on, swings past low and high once every ratio cycles of the input.

    Every rising edge must follow the one before it by ratio input periods within 0.1 of a period,
    and the edges must number at least 4 and at least the output periods in the window less 1.5.
    """
    t, v = _trace(t, v)
    frequency = _finite(frequency, "frequency")
    ratio = _finite(ratio, "ratio")
    t_start = _finite(t_start, "t_start")
    if frequency <= 0 or ratio <= 0:
        raise ValueError("frequency and ratio must be positive")
    inside = t >= t_start
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 samples after {t_start:.6e} s")

    rising = hysteresis_edges(t[inside], v[inside], low, high)
    expected = (t[-1] - t_start) * frequency / ratio
    if rising.size < max(4, expected - 1.5):
        return False
    periods = np.diff(rising) * frequency
    return bool(np.all(np.abs(periods - ratio) < 0.1))


def fundamental(t, v, frequency, t_start, cycles):
    """Complex amplitude of v at frequency over a whole number of cycles from t_start.

    A cos(2 pi f t + phi) gives A exp(j phi), and a constant gives nothing.
    """
    t, v = _trace(t, v)
    t_start, t_stop = _cycle_window(t, frequency, t_start, cycles)

    grid = np.linspace(t_start, t_stop, int(cycles) * 400, endpoint=False)
    sampled = np.interp(grid, t, v)
    return complex(2.0 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)))


# PULSES

def pulse_width(t, v, level, t_start):
    """Width of the first high pulse that begins after t_start, or 0 when v stays low after t_start.

    A pulse that never ends is an error, and so is v high after t_start with no rising edge, since
    a pulse that began before t_start would otherwise read as no pulse.
    """
    t, v = _trace(t, v)
    t_start = _finite(t_start, "t_start")
    if t_start >= t[-1]:
        raise ValueError(f"t_start {t_start:.6e} s is past the record")

    rises = edges(t, v, level, rising=True)
    rises = rises[rises > t_start]
    if rises.size == 0:
        if np.any(v[t > t_start] >= level):
            raise ValueError(f"high after {t_start:.6e} s with no rising edge")
        return 0.0
    falls = edges(t, v, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"the pulse that begins at {rises[0]:.6e} s does not end")
    return float(falls[0] - rises[0])


def complement_skew(t, true, complement, level, t_start):
    """(rise, fall) skew of an output against its complement.

    Each is the first edge of the true output after t_start minus the nearest opposite edge of the
    complement, so a positive skew means the true output switches late.
    """
    t, true = _trace(t, true, "true")
    t, complement = _trace(t, complement, "complement")
    t_start = _finite(t_start, "t_start")

    skews = []
    for rising in (True, False):
        own = edges(t, true, level, rising)
        own = own[own > t_start]
        others = edges(t, complement, level, not rising)
        if own.size == 0 or others.size == 0:
            raise ValueError(f"no {'rising' if rising else 'falling'} edge of the true output to compare")
        skews.append(float(own[0] - others[np.argmin(np.abs(others - own[0]))]))
    return tuple(skews)


# LOOP

def phase_errors(ref_edges, fb_edges, period):
    """(t_ref, t_fb - t_ref) for the feedback edge nearest each reference edge.

    A positive error means the feedback lags. Reference edges more than half a period outside
    the feedback record are skipped, and any other reference edge without a feedback edge
    within half a period is an error.
    """
    ref = _edge_list(ref_edges, "reference")
    fb = _edge_list(fb_edges, "feedback")
    period = _finite(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")
    half = period / 2

    errors = []
    for t_ref in ref:
        if t_ref < fb[0] - half or t_ref > fb[-1] + half:
            continue
        index = np.searchsorted(fb, t_ref)
        candidates = fb[max(index - 1, 0):index + 1]
        error = candidates[np.argmin(np.abs(candidates - t_ref))] - t_ref
        if abs(error) > half:
            raise ValueError(f"no feedback edge within half a period of the reference edge at {t_ref:.6e} s")
        errors.append((float(t_ref), float(error)))

    if not errors:
        raise ValueError("the reference and feedback records do not overlap")
    return errors


# SETTLING

def settling(errors, tolerance=25e-12, tail=1):
    """Cycle from which every error stays within tolerance of the mean of the last tail errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors must be a non-empty sequence of numbers")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not finite")
    tolerance = _finite(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError("tolerance is negative")
    if int(tail) != tail or not 1 <= tail <= errors.size:
        raise ValueError(f"tail must be a whole number from 1 to {errors.size}")

    final = float(np.mean(errors[-int(tail):]))
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    settle = int(outside[-1]) + 1 if outside.size else 0
    return {"settle_cycles": settle, "hold_cycles": int(errors.size - settle), "final": final}


def settle_time(t, v, target, band):
    """Time of the first sample from which v stays within band of target, or None when it ends outside."""
    t, v = _trace(t, v)
    target = _finite(target, "target")
    band = _finite(band, "band")
    if band < 0:
        raise ValueError("band is negative")

    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    index = np.flatnonzero(outside)
    return float(t[index[-1] + 1]) if index.size else float(t[0])


# AVERAGES AND POWER

def average(t, v, t_start, t_stop):
    """Time average of v over [t_start, t_stop], with v interpolated at both ends of the window."""
    t, v = _trace(t, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("the window is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def power(t, current, voltage, t_start, t_stop):
    """Average power in W that a supply delivers over [t_start, t_stop].

    ngspice gives the current of a voltage source flowing into its positive terminal, so a supply
    that delivers power shows a negative current, and one that absorbs power gives a negative result.
    """
    t, current = _trace(t, current, "current")
    if np.ndim(voltage) == 0:
        voltage = np.full_like(t, _finite(voltage, "voltage"))
    else:
        t, voltage = _trace(t, voltage, "voltage")
    return average(t, -voltage * current, t_start, t_stop)


# MATCHING AND SWEEPS

def mismatch(first, second):
    """Difference of two current magnitudes in % of their mean, positive when first is larger."""
    first = _finite(first, "first")
    second = _finite(second, "second")
    if first < 0 or second < 0 or first + second == 0:
        raise ValueError("mismatch needs two magnitudes, not both zero")
    return 200 * (first - second) / (first + second)


def passing_range(passed, centre):
    """(lowest, highest) point of the unbroken run of passing points that contains centre.

    passed maps each sweep point (a frequency, for example) to whether it passed.
    """
    if len(passed) == 0:
        raise ValueError("no sweep points")
    points = sorted(passed)
    if not np.all(np.isfinite(np.asarray(points, dtype=float))):
        raise ValueError("a sweep point is not finite")
    if centre not in passed:
        raise ValueError(f"{centre:g} is not a sweep point")
    if not passed[centre]:
        raise ValueError(f"the sweep fails at its centre point {centre:g}")

    middle = points.index(centre)
    high = middle
    while high + 1 < len(points) and passed[points[high + 1]]:
        high += 1
    low = middle
    while low > 0 and passed[points[low - 1]]:
        low -= 1
    return points[low], points[high]


# TUNING

def band_overlap(bands):
    """Least overlap of adjacent bands, in % of the narrower band of each pair."""
    table = _band_table(bands, 2)
    low, high = table[:, 0], table[:, 1]
    overlap = np.maximum(0.0, np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:]))
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100.0 * overlap / narrower))


def tuning_range(bands):
    """(f_low, f_high) over every band."""
    table = _band_table(bands, 1)
    return float(np.min(table[:, 0])), float(np.max(table[:, 1]))


def step_max(centres):
    """Largest frequency step between adjacent codes."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2:
        raise ValueError("at least 2 codes are needed")
    if not np.all(np.isfinite(centres)):
        raise ValueError("a frequency is not finite")
    return float(np.max(np.abs(np.diff(centres))))


# OSCILLATOR SHAPE

def local_slope(points, at, nearest=5):
    """Slope at `at` of a quadratic through the `nearest` (x, y) points closest to it."""
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("points must be (x, y) pairs")
    if len(table) < 3:
        raise ValueError(f"{len(table)} points, a quadratic needs at least 3")
    if not np.all(np.isfinite(table)):
        raise ValueError("a point is not finite")
    at = _finite(at, "at")
    closest = table[np.argsort(np.abs(table[:, 0] - at), kind="stable")[:nearest]]
    if len(np.unique(closest[:, 0])) < 3:
        raise ValueError("fewer than 3 distinct x values near the point")
    _, slope, _ = np.polyfit(closest[:, 0] - at, closest[:, 1], 2)
    return float(slope)


def envelope(t, plus, minus, width):
    """Single-ended amplitude (a quarter of the differential peak to peak) in windows of `width`.

    Returns rows of (window centre, amplitude) for every whole window in the record.
    """
    t, plus = _trace(t, plus, "plus")
    _, minus = _trace(t, minus, "minus")
    width = _finite(width, "width")
    if width <= 0 or width > t[-1] - t[0]:
        raise ValueError("the window is not inside the record")
    swing = plus - minus
    rows = []
    count = int(np.floor((t[-1] - t[0]) / width * (1 + 1e-9)))
    for start in t[0] + width * np.arange(count):
        window = (t >= start) & (t < start + width)
        if np.count_nonzero(window) < 2:
            raise ValueError(f"fewer than 2 samples in the window at {start:.4g} s")
        rows.append((start + width / 2, 0.25 * np.ptp(swing[window])))
    return np.array(rows)


def conduction_angle(t, current, frequency, t_start, cycles, fraction=0.05):
    """Degrees of each cycle in which current exceeds `fraction` of its peak, over whole cycles from t_start.

    The current is taken as linear between samples, so the time above the level is exact for the
    trace as sampled. A current that never flows forward is an error, since a sign slip would
    otherwise read as a device that never conducts.
    """
    t, current = _trace(t, current, "current")
    fraction = _finite(fraction, "fraction")
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    t_start, t_stop = _cycle_window(t, frequency, t_start, cycles)

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    peak = np.max(values)
    if peak <= 0:
        raise ValueError("the current never flows forward in the window")
    level = fraction * peak

    first, second, span = values[:-1], values[1:], np.diff(times)
    above = np.where((first > level) & (second > level), span, 0.0)
    crossing = (first > level) != (second > level)
    above[crossing] = (span[crossing] * (np.maximum(first, second)[crossing] - level)
                       / np.abs(second - first)[crossing])
    return float(360.0 * np.sum(above) / (t_stop - t_start))


def current_efficiency(t, first, second, frequency, t_start, cycles):
    """Fundamental of the current that a differential pair drives through its tank over the pair's dc current.

    The tank carries (first - second) / 2, so the ratio is 2/pi for a pair that switches its whole
    tail current and tends to 1 for narrow class-C pulses. The fundamental differential tank
    voltage is this ratio times the tail current and the tank's parallel resistance.
    """
    t, first = _trace(t, first, "first")
    _, second = _trace(t, second, "second")
    t_start, t_stop = _cycle_window(t, frequency, t_start, cycles)

    dc = average(t, first + second, t_start, t_stop)
    if dc <= 0:
        raise ValueError("the pair draws no forward dc current in the window")
    return abs(fundamental(t, 0.5 * (first - second), frequency, t_start, cycles)) / dc


def tank_resistance(t, plus, minus, first, second, frequency, t_start, cycles):
    """Large-signal differential parallel resistance of a tank that a pair drives, over whole cycles from t_start.

    It is the fundamental of plus - minus over the fundamental of (first - second) / 2, where first is
    the current that the device on plus draws from it. That current peaks as plus swings low, so a
    current in phase with the voltage means a swapped side or sign and is an error.
    """
    t, plus = _trace(t, plus, "plus")
    _, minus = _trace(t, minus, "minus")
    _, first = _trace(t, first, "first")
    _, second = _trace(t, second, "second")

    voltage = fundamental(t, plus - minus, frequency, t_start, cycles)
    current = fundamental(t, 0.5 * (first - second), frequency, t_start, cycles)
    if current == 0 or (voltage / current).real >= 0:
        raise ValueError("the pair's current is not opposite the tank voltage")
    return abs(voltage) / abs(current)


# DEVICE STRESS

def peak_difference(t, first, second, t_start):
    """Largest |first - second| over the samples from t_start on."""
    t, first = _trace(t, first, "first")
    _, second = _trace(t, second, "second")
    t_start = _finite(t_start, "t_start")
    window = t >= t_start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than 2 samples after {t_start:.6e} s")
    return float(np.max(np.abs(first[window] - second[window])))


def largest_peak_difference(t, pairs, t_start):
    """Largest peak_difference over (first, second) pairs, such as every device of one type."""
    if len(pairs) == 0:
        raise ValueError("no device to measure")
    return max(peak_difference(t, first, second, t_start) for first, second in pairs)


def least_difference(t, pairs, t_start):
    """Least first - second over the samples from t_start on and over every (first, second) pair.

    Unlike peak_difference it keeps the sign, so it reads a margin such as a drain-source voltage.
    """
    if len(pairs) == 0:
        raise ValueError("no device to measure")
    t_start = _finite(t_start, "t_start")
    least = []
    for first, second in pairs:
        times, first = _trace(t, first, "first")
        _, second = _trace(times, second, "second")
        window = times >= t_start
        if np.count_nonzero(window) < 2:
            raise ValueError(f"fewer than 2 samples after {t_start:.6e} s")
        least.append(np.min(first[window] - second[window]))
    return float(min(least))
