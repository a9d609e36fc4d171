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


def second_phase(error, charge, gain, spread):
    """Phase error of the search's second run.

    A line of slope gain (A) through the first run gives the zero-charge phase, and the run goes there
    when that is at least spread (s) away. A nearer zero sends the run spread below the first, so that
    the two runs also give the detector's gain.
    """
    error = measure._finite(error, "error")
    charge = measure._finite(charge, "charge")
    gain = measure._finite(gain, "gain")
    spread = measure._finite(spread, "spread")
    if gain <= 0 or spread <= 0:
        raise ValueError("the gain and spread must be positive")
    step = -charge / gain
    return error + (step if abs(step) >= spread else -spread)


def refine(runs, run, tolerance, bound):
    """Runs at further phase errors until one leaves at most tolerance of net charge a cycle.

    runs holds the first runs as dicts with "error" and "charge"; run(error, index) makes the next one.
    More than bound runs in all is an error.
    """
    runs = list(runs)
    if len(runs) < 2:
        raise ValueError("the search needs at least 2 first runs")
    while min(abs(item["charge"]) for item in runs) > tolerance:
        if len(runs) >= bound:
            raise ValueError(f"{runs[-1]['charge'] * 1e15:.3f} fC a cycle left after {len(runs)} runs "
                             f"(bound {tolerance * 1e15:.3f} fC)")
        error = next_phase([item["error"] for item in runs], [item["charge"] for item in runs])
        runs.append(run(error, len(runs)))
    return runs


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

    v is linear between its time points, which may be unevenly spaced, and the fit is the least-squares fit
    to that record over the window, integrated exactly segment by segment. The fit takes a straight line and
    the first harmonics together with the tone, because the net charge left in a cycle makes vctrl ramp,
    and a ramp leaks into the fundamental of a finite window.
    """
    t, v = measure._trace(t, v)
    frequency = measure._finite(frequency, "frequency")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    cycles = measure._count(cycles, "cycles")
    harmonics = measure._count(harmonics, "harmonics")
    t_start = measure._finite(t_start, "t_start")
    t_stop = t_start + cycles / frequency
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")

    # WINDOW IN CYCLES
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    u = (times - t_start) * frequency
    values = np.interp(times, t, v)
    u0, u1, a, b = u[:-1], u[1:], values[:-1], values[1:]
    width = u1 - u0

    # PROJECTIONS
    projections = [np.sum(width * (a + b)) / 2, np.sum(width * (2 * a * u0 + a * u1 + b * u0 + 2 * b * u1)) / 6]
    for order in range(1, harmonics + 1):
        omega = 2 * np.pi * order
        start, stop = np.exp(1j * omega * u0), np.exp(1j * omega * u1)
        # The slope term is written with sinc so that a very short segment loses no precision.
        part = ((b * stop - a * start) / (1j * omega)
                + (b - a) * start * 1j * np.sinc(order * width) * np.exp(1j * np.pi * order * width) / omega)
        total = np.sum(part)
        projections += [total.real, total.imag]

    # GRAM MATRIX OVER WHOLE CYCLES
    size = 2 + 2 * harmonics
    gram = np.zeros((size, size))
    gram[0, 0], gram[1, 1] = cycles, cycles ** 3 / 3
    gram[0, 1] = gram[1, 0] = cycles ** 2 / 2
    for order in range(1, harmonics + 1):
        cosine, sine = 2 * order, 2 * order + 1
        gram[cosine, cosine] = gram[sine, sine] = cycles / 2
        gram[1, sine] = gram[sine, 1] = -cycles / (2 * np.pi * order)
    solution = np.linalg.solve(gram, np.array(projections))
    return float(np.hypot(solution[2], solution[3]))


def charge(t, current, t_start, t_stop):
    """Integral (C) of a current that is linear between its time points, from t_start to t_stop."""
    return measure.average(t, current, t_start, t_stop) * (t_stop - t_start)


def nearest(grid, at, count):
    """The count points of grid nearest at, in rising order; of two at one distance the earlier in grid wins."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or not np.all(np.isfinite(grid)):
        raise ValueError("the grid must be a list of finite points")
    at = measure._finite(at, "at")
    count = measure._count(count, "count")
    if count > grid.size:
        raise ValueError(f"{count} points asked of a grid of {grid.size}")
    chosen = grid[np.argsort(np.abs(grid - at), kind="stable")[:count]]
    return [float(value) for value in np.sort(chosen)]


def code_window(frequency, code, target, step, count, codes):
    """count neighbouring codes around the one expected to cross target, from one code's frequency.

    The frequency falls by about step (Hz) a code. The window is kept inside codes.
    """
    codes = sorted(int(value) for value in codes)
    frequency = measure._finite(frequency, "frequency")
    target = measure._finite(target, "target")
    step = measure._finite(step, "step")
    count = measure._count(count, "count")
    if step <= 0:
        raise ValueError("the step a code must be positive")
    if count > len(codes) or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"{count} neighbouring codes asked of {codes}")
    first = int(np.floor(code + (frequency - target) / step)) - (count - 1) // 2
    first = min(max(first, codes[0]), codes[-1] - count + 1)
    return list(range(first, first + count))


def band_choice(at_mid, target, codes):
    """Code nearest target among the swept ones, or None when that may not hold over all codes.

    The swept codes must be neighbours whose frequency falls with the code, and target must lie between
    the ends of the window or beyond an end that is the first or last of all codes.
    """
    codes = sorted(int(value) for value in codes)
    swept = sorted(at_mid)
    if not swept or swept != list(range(swept[0], swept[-1] + 1)):
        return None
    frequencies = np.array([at_mid[code] for code in swept], dtype=float)
    target = measure._finite(target, "target")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("a band frequency is not finite")
    if np.any(np.diff(frequencies) >= 0):
        return None
    if not (frequencies[0] >= target or swept[0] == codes[0]):
        return None
    if not (frequencies[-1] <= target or swept[-1] == codes[-1]):
        return None
    return swept[int(np.argmin(np.abs(frequencies - target)))]


def band_step(at_mid, target, codes):
    """Next code to sweep so that the swept window brackets target, or None once band_choice can choose.

    The window grows by one code beyond the end past which target lies. Swept codes that are not
    neighbours, or whose frequency does not fall code by code, are an error.
    """
    codes = sorted(int(value) for value in codes)
    if band_choice(at_mid, target, codes) is not None:
        return None
    swept = sorted(at_mid)
    if not swept or swept != list(range(swept[0], swept[-1] + 1)):
        raise ValueError(f"the swept codes {swept} are not neighbours")
    frequencies = np.array([at_mid[code] for code in swept], dtype=float)
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("the frequency does not fall code by code")
    if frequencies[0] < target:
        return swept[0] - 1
    return swept[-1] + 1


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
