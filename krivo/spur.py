import numpy as np

from krivo import measure


def _pairs(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{name}: {x.shape} points against {y.shape} values")
    if x.size < 2:
        raise ValueError(f"{name}: {x.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: a point or value is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: two points share one abscissa")
    return x, y


def zero_crossing(x, y):
    """x at which y changes sign, interpolated linearly; exactly one sign change is allowed.

    The points may come in any order. A y that touches zero at a point gives that point.
    """
    x, y = _pairs(x, y, "zero crossing")
    exact = np.flatnonzero(y == 0)
    if exact.size:
        return float(x[exact[0]])
    changes = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if changes.size != 1:
        raise ValueError(f"{changes.size} sign changes, exactly 1 is needed")
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def next_phase(errors, charges):
    """Next phase error to try in the search for zero net charge.

    Once the zero is bracketed, false position between the two points of opposite sign that are
    nearest each other in phase, or their midpoint when false position would repeat a point. Before
    that, a secant through the two latest points.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape:
        raise ValueError("the search needs at least 2 points of phase and charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("a phase or charge is not finite")
    order = np.argsort(errors)
    x, y = errors[order], charges[order]
    changes = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if changes.size:
        index = changes[np.argmin(x[changes + 1] - x[changes])]
        low, high, q_low, q_high = x[index], x[index + 1], y[index], y[index + 1]
        guess = low - q_low * (high - low) / (q_high - q_low)
        if np.min(np.abs(errors - guess)) < 0.05 * (high - low):
            guess = 0.5 * (low + high)
        return float(guess)
    slope = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("the charge does not change with phase")
    return float(errors[-1] - charges[-1] / slope)


def distinct_times(table):
    """A waveform table without the repeated time points that ngspice writes at breakpoints.

    Of the samples that share one time, the last is kept. Time that runs backwards is an error.
    """
    if "time" not in table:
        raise ValueError("the table has no time column")
    t = np.asarray(table["time"], dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("time must be a finite record of at least 2 samples")
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("time runs backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values)[keep] for name, values in table.items()}


def tone(t, v, frequency, t_start, cycles, harmonics=4):
    """Amplitude (V) of v's component at frequency over a whole number of its cycles from t_start.

    The fit takes a straight line and the first harmonics together with the tone, because the net
    charge left in a cycle makes vctrl ramp, and a ramp leaks into the fundamental of a finite window.
    """
    t, v = measure._trace(t, v)
    frequency = measure._finite(frequency, "frequency")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    cycles = measure._count(cycles, "cycles")
    t_start = measure._finite(t_start, "t_start")
    t_stop = t_start + cycles / frequency
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")

    grid = np.linspace(t_start, t_stop, cycles * 400, endpoint=False)
    sampled = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * (grid - t_start)
    columns = [np.ones_like(grid), (grid - t_start) * frequency]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz):
    """Reference spur of narrow-band FM: 20 log10(Kvco * V / (2 * fref)), with V the ripple's amplitude."""
    kvco = float(kvco_hz_per_v)
    ripple = float(ripple_v)
    reference = float(reference_hz)
    for value, name in ((kvco, "Kvco"), (ripple, "ripple"), (reference, "reference frequency")):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite")
    return float(20 * np.log10(kvco * ripple / (2 * reference)))


def worst(values):
    """Highest (least negative) spur of several samples or corners."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no spur values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a spur value is not finite")
    return float(values.max())
