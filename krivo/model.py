import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

F_VCO = 6.0e9
F_REF = 200e6
DIVIDE = 30
T_REF = 1 / F_REF
BOLTZMANN = 1.380649e-23


# INPUT CHECKS

def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive")
    return value


# MONOTONE SPLINE

class Spline:
    """Monotone cubic through (x, y); outside the knots it goes on along the end slope."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.curve = PchipInterpolator(self.x, self.y, extrapolate=False)
        self.slopes = self.curve(self.x, 1)
        self.pieces = [(float(v0), float(v1), float(a), float(b), float(c), float(d))
                       for v0, v1, (d, c, b, a) in zip(self.x[:-1], self.x[1:], self.curve.c.T)]

    def value(self, v):
        v = _finite(v, "vctrl")
        if v < self.x[0]:
            return float(self.y[0] + self.slopes[0] * (v - self.x[0]))
        if v > self.x[-1]:
            return float(self.y[-1] + self.slopes[-1] * (v - self.x[-1]))
        return float(self.curve(v))

    def slope(self, v):
        v = _finite(v, "vctrl")
        if v < self.x[0]:
            return float(self.slopes[0])
        if v > self.x[-1]:
            return float(self.slopes[-1])
        return float(self.curve(v, 1))

    def inverse(self, y):
        """x within the knots at which the spline equals y."""
        y = _finite(y, "frequency")
        if not min(self.y[0], self.y[-1]) <= y <= max(self.y[0], self.y[-1]):
            raise ValueError(f"{y / 1e9:.6f} GHz is outside the swept range {self.y[0] / 1e9:.6f} to "
                             f"{self.y[-1] / 1e9:.6f} GHz")
        low, high = float(self.x[0]), float(self.x[-1])
        below, above = self.value(low) - y, self.value(high) - y

        # The cubic meets the last knot only to rounding, so a frequency at that end may not be bracketed.
        if below * above > 0:
            return low if abs(below) < abs(above) else high
        return float(brentq(lambda v: self.value(v) - y, low, high, xtol=1e-15))


# OSCILLATOR FIT

class OscillatorFit:
    """f(band, vctrl) from the tuning bench's rows (code, vctrl, f_hz, steps_per_cycle).

    Trap integration reads the tank slow by an amount that depends on the step, so every row is
    brought to the finest step present by the mean ratio of the two steps at the (code, vctrl)
    points they share. Where both exist, the finer row is kept.
    """

    def __init__(self, rows):
        table = self._table(rows)
        finest = max(steps for _, _, _, steps in table)
        fine = {(code, vctrl): f for code, vctrl, f, steps in table if steps == finest}
        self.ratios = {}
        self.corrections = []
        points = dict(fine)
        for steps in sorted({steps for _, _, _, steps in table} - {finest}):
            coarse = {(code, vctrl): f for code, vctrl, f, s in table if s == steps}
            shared = sorted(set(coarse) & set(fine))
            if not shared:
                raise ValueError(f"the rows at {steps} steps a cycle share no point with those at {finest}")
            ratios = np.array([fine[key] / coarse[key] for key in shared])
            self.ratios[steps] = float(np.mean(ratios))
            self.corrections += [(code, vctrl, coarse[(code, vctrl)] * self.ratios[steps] - fine[(code, vctrl)])
                                 for code, vctrl in shared]
            for key, f in coarse.items():
                points.setdefault(key, f * self.ratios[steps])
        self.finest = finest
        self.points = points
        self.fine = fine
        self.bands = sorted({code for code, _ in points})
        self.splines = {}
        for band in self.bands:
            curve = sorted((vctrl, f) for (code, vctrl), f in points.items() if code == band)
            if len(curve) < 2:
                raise ValueError(f"band {band} has {len(curve)} point, at least 2 are needed")
            x, y = np.array(curve).T
            if not (np.all(np.diff(y) > 0) or np.all(np.diff(y) < 0)):
                raise ValueError(f"band {band} is not monotone in vctrl: {np.round(y / 1e6, 2)} MHz")
            self.splines[band] = Spline(x, y)

    @staticmethod
    def _table(rows):
        table = []
        for row in rows:
            if len(row) != 4:
                raise ValueError(f"a tuning row needs code, vctrl, f_hz and steps_per_cycle: {row!r}")
            code, vctrl, f, steps = row
            if int(code) != code or not 0 <= code < 16:
                raise ValueError(f"band code {code!r} is not 0 to 15")
            vctrl = _finite(vctrl, "vctrl")
            f = _positive(f, "frequency")
            steps = _positive(steps, "steps_per_cycle")
            table.append((int(code), round(vctrl, 6), f, steps))
        if not table:
            raise ValueError("no tuning rows")
        keys = [(code, vctrl, steps) for code, vctrl, _, steps in table]
        if len(set(keys)) != len(keys):
            raise ValueError("a tuning point appears twice at the same step")
        return table

    def _spline(self, band):
        if band not in self.splines:
            raise ValueError(f"band {band} is not in the fit (bands {self.bands})")
        return self.splines[band]

    def frequency(self, band, vctrl):
        return self._spline(band).value(vctrl)

    def kvco(self, band, vctrl):
        """Local gain df/dvctrl in Hz/V."""
        return self._spline(band).slope(vctrl)

    def vctrl_for(self, band, f_hz):
        return self._spline(band).inverse(f_hz)

    def span(self, band):
        """(lowest, highest) swept vctrl of a band."""
        spline = self._spline(band)
        return float(spline.x[0]), float(spline.x[-1])

    def segments(self, band):
        return list(self._spline(band).pieces)

    def nearest_band(self, vctrl, f_hz=F_VCO):
        """Band whose frequency at vctrl is nearest f_hz, as the band search ends."""
        return min(self.bands, key=lambda band: abs(self.frequency(band, vctrl) - f_hz))

    def residuals(self):
        """(band, vctrl, error in Hz) of the spline at its swept points.

        Each inner point of a band is left out in turn and read from the spline through the others,
        which bounds the spline's error between points. The rows brought from a coarser step are also
        read against the fine spline where the fine sweep covers them.
        """
        found = []
        for band in self.bands:
            spline = self.splines[band]
            for index in range(1, spline.x.size - 1):
                if spline.x.size < 4:
                    break
                others = Spline(np.delete(spline.x, index), np.delete(spline.y, index))
                found.append((band, float(spline.x[index]), others.value(spline.x[index]) - spline.y[index]))
        return found + self.corrections

    def residual(self):
        """Largest spline error at the swept points, in Hz."""
        found = self.residuals()
        if not found:
            raise ValueError("no band has enough points to judge the spline")
        return max(abs(error) for _, _, error in found)


# LOOP

class Loop:
    """Charge-pump loop with R1 in series with C1, C2 at the pump output and the vctrl port beside them.

    The port loads vctrl as port_c behind port_r. The varactors see vctrl through their feed
    resistors, so their own voltage lags vctrl by varactor_tau (measured as a transfer, not taken
    from the port's RC). The detector samples once a reference period, which acts as a delay of half
    a period, and delay adds any further lag.
    """

    def __init__(self, icp, r1, c1, c2, port_r, port_c, kvco, varactor_tau=0.0, delay=0.0, divide=DIVIDE,
                 f_ref=F_REF):
        self.icp = _positive(icp, "icp")
        self.r1 = _positive(r1, "r1")
        self.c1 = _positive(c1, "c1")
        self.c2 = _positive(c2, "c2")
        self.port_r = _positive(port_r, "port_r")
        self.port_c = _positive(port_c, "port_c")
        self.kvco = _positive(kvco, "kvco")
        self.varactor_tau = _finite(varactor_tau, "varactor_tau")
        self.delay = _finite(delay, "delay")
        if self.delay < 0 or self.varactor_tau < 0:
            raise ValueError("a delay or time constant is negative")
        self.divide = _positive(divide, "divide")
        self.f_ref = _positive(f_ref, "f_ref")

    def with_values(self, **changes):
        values = {name: getattr(self, name) for name in
                  ("icp", "r1", "c1", "c2", "port_r", "port_c", "kvco", "varactor_tau", "delay", "divide",
                   "f_ref")}
        values.update(changes)
        return Loop(**values)

    def capacitance(self, f):
        """Y(s)/s of the filter and port, in F; its real part is positive at every frequency."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.c2 + self.c1 / (1 + s * self.r1 * self.c1) + self.port_c / (1 + s * self.port_r * self.port_c)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (s * self.capacitance(f))

    def port_transfer(self, f):
        """Varactor voltage for a volt at vctrl."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (1 + s * self.varactor_tau)

    def lag(self):
        """Sampling (half a reference period) and extra delay, in s."""
        return 0.5 / self.f_ref + self.delay

    def gain(self, f):
        """Open-loop gain Icp/(2 pi) Z(s) 2 pi Kvco/s / N with the varactors' lag and the sampling."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return (self.icp * self.impedance(f) * self.port_transfer(f) * self.kvco / (s * self.divide)
                * np.exp(-s * self.lag()))

    def magnitude(self, f):
        return np.abs(self.gain(f))

    def phase(self, f):
        """Phase of the open-loop gain in degrees, unwrapped (about -180 far below the zero)."""
        f = np.asarray(f, dtype=float)
        return np.degrees(-np.angle(self.capacitance(f)) + np.angle(self.port_transfer(f))
                          - np.pi - 2 * np.pi * f * self.lag())

    def bandwidth(self, low=1e3, high=1e9):
        """Unity-gain frequency in Hz, the last crossing from above below high."""
        grid = np.geomspace(low, high, 481)
        above = self.magnitude(grid) >= 1
        if not above[0]:
            raise ValueError(f"the loop gain is below 1 already at {low:g} Hz")
        if above[-1]:
            raise ValueError(f"the loop gain is still above 1 at {high:g} Hz")
        index = int(np.flatnonzero(above)[-1])
        crossing = brentq(lambda x: float(self.magnitude(np.exp(x))) - 1, np.log(grid[index]),
                          np.log(grid[index + 1]), xtol=1e-14)
        return float(np.exp(crossing))

    def phase_margin(self, bandwidth=None):
        return float(180 + self.phase(self.bandwidth() if bandwidth is None else bandwidth))

    def closed_loop(self, f):
        """Output phase for a reference phase, N G / (1 + G)."""
        g = self.gain(f)
        return self.divide * g / (1 + g)

    def error_transfer(self, f):
        """Output phase for the oscillator's own phase, 1 / (1 + G)."""
        return 1 / (1 + self.gain(f))


def loop_over_range(loop, kvcos):
    """(bandwidth, phase margin) at each local gain of the range that lock can occupy."""
    results = []
    for kvco in kvcos:
        local = loop.with_values(kvco=kvco)
        bandwidth = local.bandwidth()
        results.append((bandwidth, local.phase_margin(bandwidth)))
    return results


def worst_bandwidth(bandwidths, low, high):
    """The bandwidth with the least margin to either end of [low, high]."""
    values = [_finite(value, "bandwidth") for value in bandwidths]
    if not values:
        raise ValueError("no bandwidths")
    return min(values, key=lambda value: min(value - low, high - value))


def lock_range(fit, band, vmid, reach, extend=False):
    """(lowest, highest) vctrl at which a band can lock, reach being the search residue plus the drift.

    Lock moves from vmid by the frequency that the band's curve lacks or exceeds. The range is cut at
    the swept ends unless extend is set, in which case it goes on along the end slopes.
    """
    spline = fit._spline(band)
    centre = spline.value(vmid)
    ends = []
    for target in (centre - reach, centre + reach):
        try:
            ends.append(spline.inverse(target))
        except ValueError:
            end = 0 if (target < spline.y[0]) == (spline.y[-1] > spline.y[0]) else -1
            if extend:
                ends.append(float(spline.x[end] + (target - spline.y[end]) / spline.slopes[end]))
            else:
                ends.append(float(spline.x[end]))
    return min(ends), max(ends)


def lock_points(fit, band, vmid, reach, points=25):
    """(vctrl, local Kvco) at points evenly spread over the lock range of a band."""
    low, high = lock_range(fit, band, vmid, reach)
    return [(float(v), fit.kvco(band, v)) for v in np.linspace(low, high, points)]


# PUMP GAIN OVER VCTRL

def gain_at(vctrl, points):
    """Pump gain at vctrl from measured (vctrl, gain) points, in any order.

    The gain is linear in vctrl between neighbouring points. Outside the measured span it holds the
    value of the nearer end point rather than extrapolating, since the gain is not known to be linear
    there.
    """
    if vctrl is None:
        raise ValueError("no vctrl for the pump gain")
    vctrl = _finite(vctrl, "vctrl")
    table = []
    for point in points:
        point = tuple(point) if isinstance(point, (tuple, list)) else (point,)
        if len(point) != 2 or any(value is None for value in point):
            raise ValueError(f"a gain point needs a vctrl and a gain: {point!r}")
        table.append((_finite(point[0], "a gain point's vctrl"), _positive(point[1], "pump gain")))
    if not table:
        raise ValueError("no measured pump gain")
    table.sort()
    levels = [v for v, _ in table]
    if len(set(levels)) != len(levels):
        raise ValueError(f"two pump gains at one vctrl: {levels}")
    return float(np.interp(vctrl, levels, [gain for _, gain in table]))


# ADMITTANCE FITS

def series_rc_admittance(f, r, c):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c / (1 + s * r * c)


def filter_admittance(f, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + series_rc_admittance(f, r1, c1)


def fit_series_rc(f, admittance, iterations=50):
    """(R, C) of a capacitor behind a resistor from measured admittance.

    1/Y = R + 1/(jwC), so R is the real part and 1/C the slope of -Im(1/Y) against 1/w. That start is
    then refined by least squares on the relative error of Y, because a mean of Re(1/Y) is pulled by the
    highest frequencies, where a real port has poles of its own.
    """
    f, admittance = _spectrum(f, admittance)
    z = 1 / admittance
    r = float(np.mean(z.real))
    inverse_w = 1 / (2 * np.pi * f)
    c = float(np.sum(inverse_w ** 2) / np.sum(-z.imag * inverse_w))
    if r <= 0 or c <= 0:
        raise ValueError(f"the admittance is not a capacitor behind a resistor (R {r:g}, C {c:g})")

    def residual(values):
        error = (series_rc_admittance(f, *np.exp(values)) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    values = _least_squares(residual, np.log([r, c]), iterations)
    r, c = (float(value) for value in np.exp(values))
    return r, c


def fit_filter(f, admittance, iterations=50):
    """(R1, C1, C2) of the filter from its measured admittance, by least squares in log values.

    The start is taken from the ends of the sweep: C1 + C2 at the lowest frequency, 1/R1 from the
    real part and C2 from the rest of the imaginary part at the highest.
    """
    f, admittance = _spectrum(f, admittance)
    w = 2 * np.pi * f
    total = admittance[0].imag / w[0]
    conductance = admittance[-1].real
    c2 = max(admittance[-1].imag / w[-1] - conductance ** 2 / (w[-1] ** 2 * total), 1e-3 * total)
    if conductance <= 0 or c2 >= total:
        raise ValueError(f"the admittance is not a filter of R1, C1 and C2 (G {conductance:g} S at "
                         f"{f[-1]:g} Hz, C1 {total - c2:g})")

    def residual(values):
        r1, c1, c2 = np.exp(values)
        model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    values = _least_squares(residual, np.log([1 / conductance, total - c2, c2]), iterations)
    error = residual(values)
    r1, c1, c2 = (float(value) for value in np.exp(values))
    return r1, c1, c2, float(np.max(np.abs(error)))


def _least_squares(residual, guess, iterations):
    # Each iteration spends one evaluation a parameter on its finite-difference Jacobian
    return least_squares(residual, guess, max_nfev=iterations * (len(guess) + 1), ftol=1e-14, xtol=1e-14,
                         gtol=1e-14).x


def _spectrum(f, admittance):
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or admittance.shape != f.shape or f.size < 3:
        raise ValueError("an admittance needs at least 3 frequencies with one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))):
        raise ValueError("a frequency or admittance is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(admittance.imag <= 0):
        raise ValueError("the admittance is not capacitive at every frequency")
    return f, admittance


# PHASE STEP

LOOP_KEYS = ("icp", "r1", "c1", "c2", "port_r", "port_c", "kvco", "varactor_tau", "delay")


def loop_of(params):
    missing = [key for key in LOOP_KEYS if key not in params]
    if missing:
        raise ValueError(f"loop parameters lack {', '.join(missing)}")
    return Loop(**{key: params[key] for key in LOOP_KEYS})


class SampledLoop:
    """The loop between detector edges, solved exactly as a linear system for each pump state.

    The state is the deviation from lock of C1, vctrl, the port capacitor and the varactor voltage,
    the oscillator's phase less that of a steady 6 GHz (in cycles), and a constant 1.
    """

    def __init__(self, loop, f_vco=F_VCO):
        self.loop = loop
        self.f_vco = f_vco
        self.matrices = {sign: self._matrix(sign * loop.icp) for sign in (-1, 0, 1)}

    def _matrix(self, current):
        loop = self.loop
        matrix = np.zeros((6, 6))
        g1, gp = 1 / loop.r1, 1 / loop.port_r
        matrix[0, 0], matrix[0, 1] = -g1 / loop.c1, g1 / loop.c1
        matrix[1, 0], matrix[1, 1], matrix[1, 2] = g1 / loop.c2, -(g1 + gp) / loop.c2, gp / loop.c2
        matrix[1, 5] = current / loop.c2
        matrix[2, 1], matrix[2, 2] = gp / loop.port_c, -gp / loop.port_c
        if loop.varactor_tau > 0:
            matrix[3, 1], matrix[3, 3] = 1 / loop.varactor_tau, -1 / loop.varactor_tau
            matrix[4, 3] = loop.kvco
        else:
            matrix[4, 1] = loop.kvco
        return matrix

    def advance(self, state, span, sign):
        if span < 0:
            raise ValueError("time runs backwards")
        if span == 0:
            return state
        return expm(self.matrices[sign] * span) @ state

    def phase(self, state, t):
        """Oscillator phase in cycles at time t."""
        return state[4] + self.f_vco * t

    def crossing(self, state, t, sign, target, limit):
        """(time, state) at which the phase reaches target before t + limit, or None."""
        end = self.advance(state, limit, sign)
        if self.phase(end, t + limit) < target:
            return None
        low, high = 0.0, limit
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.phase(self.advance(state, middle, sign), t + middle) < target:
                low = middle
            else:
                high = middle
            if high - low < 1e-18:
                break
        return t + high, self.advance(state, high, sign)


def phase_step(params, step_s=100e-12, cycles=40):
    """Phase error (feedback edge less reference edge, s) at each reference cycle after a phase step.

    The loop starts in its own lock: the oscillator at exactly 6 GHz on the fit (no initial frequency
    error) with its edges at the measured static offset, where the pump's net charge is zero. The
    reference then moves step_s early. The pump acts on the error less the offset, delayed by the
    loop's delay.
    """
    loop = loop_of(params)
    offset = _finite(params.get("offset_s", 0.0), "offset_s")
    step_s = _finite(step_s, "step_s")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of at least 1")
    cycles = int(cycles)
    if abs(step_s) + abs(offset) >= 0.4 * T_REF:
        raise ValueError("the step and offset must stay well within a reference period")
    model = SampledLoop(loop)
    period = 1 / loop.f_ref
    delay = loop.delay

    t = 0.0
    state = np.zeros(6)
    state[4] = -model.f_vco * offset
    state[5] = 1.0
    errors = []
    for k in range(1, cycles + 1):
        t_ref = k * period - step_s
        seen = t_ref + offset
        target = k * loop.divide

        # FEEDBACK FIRST, DOWN PULSE
        early = model.crossing(state, t, 0, target, seen - t)
        if early is not None:
            t_fb, state = early
            state = model.advance(state, delay, 0)
            state = model.advance(state, seen - t_fb, -1)
            t = seen + delay
            errors.append(t_fb - t_ref)
            continue

        # REFERENCE FIRST, UP PULSE
        state = model.advance(state, seen - t, 0)
        t = seen
        before = model.crossing(state, t, 0, target, delay) if delay > 0 else None
        if before is not None:
            t_fb, state = before
            state = model.advance(state, seen + delay - t_fb, 0)
            state = model.advance(state, t_fb - seen, 1)
            t = t_fb + delay
        else:
            state = model.advance(state, delay, 0)
            t = seen + delay
            late = model.crossing(state, t, 1, target, period / 2)
            if late is None:
                raise ValueError(f"no feedback edge within half a period of reference edge {k}")
            t_fb, state = late
            state = model.advance(state, delay, 1)
            t = t_fb + delay
        errors.append(t_fb - t_ref)
    return errors


# NOISE
# Phase spectra are one-sided S_phi in rad^2/Hz, which is twice the single-sideband L(f).

def phase_spectrum(l_dbc):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def log_interpolate(f_points, values, f):
    """Positive spectrum at f, straight lines in log-log, going on along the end slopes outside the points."""
    f_points = np.asarray(f_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if f_points.ndim != 1 or values.shape != f_points.shape or f_points.size < 2:
        raise ValueError("a spectrum needs at least 2 frequencies with one value each")
    if not (np.all(np.isfinite(f_points)) and np.all(np.isfinite(values))):
        raise ValueError("a spectrum has a value that is not finite")
    if np.any(f_points <= 0) or np.any(np.diff(f_points) <= 0):
        raise ValueError("spectrum frequencies must be positive and increasing")
    if np.any(values <= 0):
        raise ValueError("a noise density is not positive")
    x, y = np.log(f_points), np.log(values)
    at = np.log(np.asarray(f, dtype=float))
    inside = np.interp(at, x, y)
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    result = np.where(at < x[0], y[0] + low_slope * (at - x[0]), inside)
    result = np.where(at > x[-1], y[-1] + high_slope * (at - x[-1]), result)
    return np.exp(result)


def reference_transfer(loop, f):
    """|N G / (1 + G)|^2, from a phase at the detector's input to the output."""
    return np.abs(loop.closed_loop(f)) ** 2


def oscillator_transfer(loop, f):
    """|1 / (1 + G)|^2, from the free-running oscillator's phase to the output."""
    return np.abs(loop.error_transfer(f)) ** 2


def pump_phase(loop, current_a2):
    """Pump noise current as a phase at the detector's input, (2 pi / Icp)^2 i^2."""
    return np.asarray(current_a2, dtype=float) * (2 * np.pi / loop.icp) ** 2


def r1_transfer(loop, f):
    """|output phase / R1's noise voltage|^2.

    The noise source sits in series with R1 and C1, so vctrl takes the part that falls across C2 and the
    port, and the varactors integrate it into phase outside the loop's correction.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rest = 1 / (s * loop.c2 + series_rc_admittance(f, loop.port_r, loop.port_c))
    vctrl = rest / (rest + loop.r1 + 1 / (s * loop.c1))
    return np.abs(vctrl * loop.port_transfer(f) * loop.kvco / (s / (2 * np.pi)) * loop.error_transfer(f)) ** 2


def thermal_voltage(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def integrated_jitter(f, s_phi, carrier=F_VCO, band=(10e3, 90e6)):
    """rms jitter in s from a one-sided phase spectrum on the grid f, integrated over band."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the phase spectrum and its grid do not match")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("a phase density is negative or not finite")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = f[inside], s_phi[inside]
    power = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    return float(np.sqrt(power) / (2 * np.pi * carrier))


def varactor_noise_transfer(loop, f):
    """|output phase / noise voltage across the varactors|^2, shaped by the loop like the oscillator's own."""
    f = np.asarray(f, dtype=float)
    return np.abs(loop.port_transfer(f) * loop.kvco / (1j * f) * loop.error_transfer(f)) ** 2


def source_name(key):
    """A noise source's name without its unit."""
    for unit in ("_dbc", "_a2_per_hz", "_rad2_per_hz", "_v2_per_hz"):
        if key.endswith(unit):
            return key[:-len(unit)]
    return key


def jitter_budget(loop, sources, temperature_c, band=(10e3, 90e6), reference_dbc=-150.0, points=4001):
    """Output phase spectrum of each source and its rms jitter over band; every figure is an estimate.

    Each source is (f, density) and its key's ending gives its unit and where it enters:
    _dbc is the free-running oscillator's L(f), _a2_per_hz a current at the pump output,
    _rad2_per_hz a phase at the detector's input and _v2_per_hz a voltage across the varactors.
    The oscillator's own noise must be there as "oscillator_dbc". The reference is a flat floor of
    reference_dbc at the detector's input, and R1 adds its own thermal noise.
    """
    if "oscillator_dbc" not in sources:
        raise ValueError("the budget needs the oscillator's phase noise (oscillator_dbc)")
    grid = np.geomspace(band[0], band[1], points)
    to_output = {"_dbc": oscillator_transfer(loop, grid), "_a2_per_hz": reference_transfer(loop, grid),
                 "_rad2_per_hz": reference_transfer(loop, grid), "_v2_per_hz": varactor_noise_transfer(loop, grid)}
    spectra = {}
    for key, (f_points, values) in sources.items():
        unit = key[len(source_name(key)):]
        if unit not in to_output:
            raise ValueError(f"noise source {key} has no known unit")
        if unit == "_dbc":
            density = 2 * log_interpolate(f_points, 10 ** (np.asarray(values, dtype=float) / 10), grid)
        else:
            density = log_interpolate(f_points, values, grid)
        if unit == "_a2_per_hz":
            density = pump_phase(loop, density)
        spectra[source_name(key)] = density * to_output[unit]
    spectra["reference"] = phase_spectrum(reference_dbc) * reference_transfer(loop, grid)
    spectra["r1"] = thermal_voltage(loop.r1, temperature_c) * r1_transfer(loop, grid)
    shares = {name: integrated_jitter(grid, spectrum, band=band) for name, spectrum in spectra.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return {"f": grid, "spectra": spectra, "jitter": shares, "total": total}
