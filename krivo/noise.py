import re

import numpy as np

from krivo import measure

BOLTZMANN = 1.380649e-23


# INPUT CHECKS

def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite")
    return value


def _series(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    return values


# PHASE FROM ZERO CROSSINGS

def crossings(t, v):
    """Zero crossings of v, rising and falling, as (times, half-cycle parity), in time order.

    Parity is 0 for a rising crossing and 1 for a falling one.
    """
    rising = measure.edges(t, v, 0.0, rising=True)
    falling = measure.edges(t, v, 0.0, rising=False)
    times = np.concatenate((rising, falling))
    parity = np.concatenate((np.zeros(rising.size, int), np.ones(falling.size, int)))
    order = np.argsort(times)
    return times[order], parity[order]


def _half_cycle_index(times, period):
    """Half-cycle number of each crossing, counted from the first; a missed or extra crossing fails."""
    steps = np.diff(times) / (period / 2)
    if np.any(np.abs(steps - np.round(steps)) > 0.25) or np.any(np.round(steps) < 1):
        raise ValueError("zero crossings are not spaced by half periods")
    return np.concatenate(([0], np.cumsum(np.round(steps)).astype(int)))


def phase_step(t, v, moment, period, before, after):
    """Phase step of v in rad across moment, positive when v runs ahead after it.

    before and after are (start, stop) windows in s relative to moment. One straight line of
    crossing time against half-cycle number is fitted to both windows with its own offset on each
    side, so a common period is assumed and its small error cancels.
    """
    t, v = measure._trace(t, v)
    period = _positive(period, "period")
    moment = float(moment)
    times, _ = crossings(t, v)
    windows = []
    for start, stop in (before, after):
        if not stop > start:
            raise ValueError("a window is empty")
        inside = (times >= moment + start) & (times <= moment + stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than 3 zero crossings in the window {start:.3g} to {stop:.3g} s")
        windows.append(inside)
    chosen = windows[0] | windows[1]
    index = _half_cycle_index(times[chosen], period)
    late = windows[1][chosen].astype(float)
    design = np.column_stack((np.ones(index.size), index, late))
    (_, half, shift), *_ = np.linalg.lstsq(design, times[chosen], rcond=None)
    return float(-2 * np.pi * shift / (2 * half))


def phase_at(t, v, moment, period, window):
    """Phase of v at moment in rad, 0 at a rising zero crossing, from the crossings in window.

    window is (start, stop) relative to moment; the crossings are fitted with a straight line.
    """
    t, v = measure._trace(t, v)
    period = _positive(period, "period")
    times, parity = crossings(t, v)
    inside = (times >= moment + window[0]) & (times <= moment + window[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 zero crossings in the phase window")
    index = _half_cycle_index(times[inside], period)
    # Count half cycles from a rising crossing so that the line's offset is a rising crossing time.
    index = index + parity[inside][0]
    slope, offset = np.polyfit(index, times[inside], 1)
    return float(np.mod(2 * np.pi * (moment - offset) / (2 * slope), 2 * np.pi))


# IMPULSE SENSITIVITY FUNCTION

def isf_samples(phase_steps, charge, q_max):
    """Gamma at each kick, the phase step per unit charge normalised to q_max."""
    steps = _series(phase_steps, "phase steps")
    charge = float(charge)
    if not np.isfinite(charge) or charge == 0:
        raise ValueError("kick charge must be finite and non-zero")
    return steps * _positive(q_max, "q_max") / charge


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series through (phase, value) samples.

    Returns (dc, cosine terms, sine terms); the samples must outnumber the coefficients.
    """
    phases = _series(phases, "phases")
    values = _series(values, "values")
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    harmonics = measure._count(harmonics, "harmonics")
    if phases.size <= 2 * harmonics + 1:
        raise ValueError(f"{phases.size} samples for {2 * harmonics + 1} coefficients")
    columns = [np.ones(phases.size)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(coefficients[0]), coefficients[1::2].copy(), coefficients[2::2].copy()


def evaluate(series, phases):
    dc, cosines, sines = series
    phases = np.asarray(phases, dtype=float)
    total = np.full(phases.shape, dc)
    for n, (a, b) in enumerate(zip(cosines, sines), start=1):
        total = total + a * np.cos(n * phases) + b * np.sin(n * phases)
    return total


def rms(series):
    dc, cosines, sines = series
    return float(np.sqrt(dc ** 2 + 0.5 * np.sum(np.asarray(cosines) ** 2 + np.asarray(sines) ** 2)))


# CYCLOSTATIONARY SUM

def white_term(gamma, density):
    """Mean over the sampled phases of Gamma^2 times the noise density at each phase (A^2/Hz).

    This is Gamma_eff,rms^2 times the reference density for a source modulated by alpha(phase).
    """
    gamma = _series(gamma, "gamma")
    density = _series(density, "density")
    if gamma.shape != density.shape:
        raise ValueError("gamma and density differ in length")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(gamma ** 2 * density))


def dc_term(gamma, amplitude):
    """|mean(Gamma x a)|^2 for a slow source that every phase sees, with a(phase) its signed
    (or complex) current amplitude in A/sqrt(Hz): Gamma_eff's dc term squared times the density."""
    gamma = _series(gamma, "gamma")
    amplitude = np.asarray(amplitude)
    if amplitude.shape != gamma.shape or not np.all(np.isfinite(amplitude)):
        raise ValueError("amplitude must be finite and match gamma")
    return float(abs(np.mean(gamma * amplitude)) ** 2)


def phase_noise(term, q_max, offset):
    """L(f) in dBc/Hz from a term Gamma^2 x i_n^2/df in A^2/Hz: term / (2 q_max^2 (2 pi f)^2)."""
    term = float(term)
    if not np.isfinite(term) or term < 0:
        raise ValueError("the noise term must be finite and not negative")
    q_max = _positive(q_max, "q_max")
    offset = _positive(offset, "offset")
    return float(10 * np.log10(term / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)))


def fm_noise(frequency_density, offset):
    """L(f) in dBc/Hz from a frequency-noise density in Hz^2/Hz at offset f: S_f / (2 f^2)."""
    density = float(frequency_density)
    if not np.isfinite(density) or density < 0:
        raise ValueError("the frequency noise density must be finite and not negative")
    offset = _positive(offset, "offset")
    return float(10 * np.log10(density / (2 * offset ** 2)))


def leeson_estimate(rp, inductance, amplitude, frequency, offset, temperature, factor=2.0):
    """Leeson's L(f) in dBc/Hz: 2 F k T / P x (f0 / (2 Q f))^2, P = amplitude^2 / (2 rp).

    amplitude is the differential peak voltage across rp, and Q = rp / (2 pi f0 L).
    """
    rp = _positive(rp, "rp")
    inductance = _positive(inductance, "inductance")
    amplitude = _positive(amplitude, "amplitude")
    frequency = _positive(frequency, "frequency")
    offset = _positive(offset, "offset")
    temperature = _positive(temperature, "temperature")
    power = amplitude ** 2 / (2 * rp)
    quality = rp / (2 * np.pi * frequency * inductance)
    return float(10 * np.log10(2 * factor * BOLTZMANN * temperature / power
                               * (frequency / (2 * quality * offset)) ** 2))


# SPECTRA

def interpolate(frequencies, density, at):
    """Density at `at`, interpolated linearly in log-log between the given points."""
    frequencies = _series(frequencies, "frequencies", 2)
    density = _series(density, "density", 2)
    if frequencies.shape != density.shape:
        raise ValueError("frequencies and density differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("a density is not positive")
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0]) or np.any(at > frequencies[-1]):
        raise ValueError("a frequency is outside the spectrum")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))


def integrate(frequencies, density, low, high):
    """Integral of a density from low to high, each segment a power law between its points."""
    frequencies = _series(frequencies, "frequencies", 2)
    density = _series(density, "density", 2)
    if not low < high:
        raise ValueError("low must be below high")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = interpolate(frequencies, density, grid)
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(total)


def aliased(frequencies, density, at, rate):
    """One-sided density at the frequencies `at` (below rate / 2) of a noise sampled at rate.

    Every band m x rate +- f of the input lands on f; the input is taken as zero outside its sweep.
    """
    frequencies = _series(frequencies, "frequencies", 2)
    at = _series(at, "at")
    rate = _positive(rate, "rate")
    if np.any(at <= 0) or np.any(at > rate / 2 * (1 + 1e-9)):
        raise ValueError("every frequency must lie in (0, rate/2]")
    total = np.array(interpolate(frequencies, density, at), dtype=float)
    for m in range(1, int(frequencies[-1] / rate) + 2):
        for image in (m * rate - at, m * rate + at):
            inside = (image >= frequencies[0]) & (image <= frequencies[-1])
            if np.any(inside):
                total[inside] += interpolate(frequencies, density, image[inside])
    return total


def switched(density, share):
    """Average density of a current source connected to its output for a share of each cycle.

    The white floor (the least density of the sweep) counts with the share, and the excess over it,
    slow against the cycle, with the share squared.
    """
    density = _series(density, "density")
    share = float(share)
    if not 0 < share <= 1:
        raise ValueError("the share must lie in (0, 1]")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    floor = float(np.min(density))
    return share * floor + share ** 2 * (density - floor)


def jitter(frequencies, phase_noise_dbc, carrier, low, high):
    """RMS jitter in s from L(f) in dBc/Hz over [low, high]: sqrt(2 x integral of L) / (2 pi f0)."""
    carrier = _positive(carrier, "carrier")
    linear = 10 ** (_series(phase_noise_dbc, "phase noise", 2) / 10)
    return float(np.sqrt(2 * integrate(frequencies, linear, low, high)) / (2 * np.pi * carrier))


# NGSPICE RAW FILES

def read_raw(path):
    """Plots of an ASCII raw file as a list of {vector name: array}; complex vectors stay complex."""
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        fields = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            fields[key.strip()] = value.strip()
            index += 1
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: a plot header lacks its counts") from None
        is_complex = "complex" in fields.get("Flags", "")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            parts = line.split("\t")
            parts = [part for part in parts if part != ""]
            if len(parts) < 3:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise ValueError(f"{path}: no values after the variables")
        index += 1
        data = np.zeros((points, count), dtype=complex if is_complex else float)
        for point in range(points):
            for column in range(count):
                # ngspice puts a blank line between points
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise ValueError(f"{path}: the values end early")
                text = lines[index].split()[-1] if column == 0 else lines[index].strip()
                index += 1
                try:
                    if is_complex:
                        real, _, imaginary = text.partition(",")
                        data[point, column] = complex(float(real), float(imaginary or 0.0))
                    else:
                        data[point, column] = float(text)
                except ValueError:
                    raise ValueError(f"{path}: garbled value {text!r}") from None
        plots.append({"name": fields.get("Plotname", ""), **{name: data[:, column] for column, name
                                                               in enumerate(names)}})
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots


def device_densities(plot, prefix="onoise_"):
    """Total output density of each device in a noise1 plot, as {device: V^2/Hz array}.

    ngspice names a device's total `onoise_<device>` and its parts `onoise_<device>_<part>`, so
    a name that extends another by `_` is a part and is left out.
    """
    names = [name for name in plot if name.startswith(prefix) and name != prefix + "spectrum"]
    if not names:
        raise ValueError("the noise plot holds no device contributions")
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    return {name[len(prefix):]: np.real(plot[name]) ** 2 for name in totals}


def assign_groups(devices, groups):
    """{device: group} for every device, in the first of the (name, pattern) groups that matches its name.

    A device that no group takes fails the call, and the message names every such device.
    """
    devices = list(devices)
    if not devices:
        raise ValueError("no devices to group")
    assigned, missing = {}, []
    for device in devices:
        found = next((name for name, pattern in groups if re.search(pattern, device)), None)
        if found is None:
            missing.append(device)
        else:
            assigned[device] = found
    if missing:
        raise ValueError(f"{len(missing)} devices in no group: {', '.join(missing)}")
    return assigned


# SLOW SOURCES BY STATIC PUSHING

UNITS = ("A", "V")


def _unit(unit):
    if unit not in UNITS:
        raise ValueError(f"unknown unit {unit!r}, expected one of {', '.join(UNITS)}")
    return unit


def static_pushing(node, unit, minus, centre, plus, bound=0.2):
    """Frequency slope of a slow node in Hz per unit from three settled runs, each (value, Hz).

    The slope between the outer runs is the pushing. Its two one-sided slopes against the centre must
    agree within bound, as a share of the larger, or the node is not linear over the step and the
    measurement fails.
    """
    points = np.array([minus, centre, plus], dtype=float)
    if points.shape != (3, 2) or not np.all(np.isfinite(points)):
        raise ValueError(f"{node}: three finite (value, frequency) runs are needed")
    (x0, f0), (x1, f1), (x2, f2) = points
    if not x0 < x1 < x2:
        raise ValueError(f"{node}: the runs are not in the order minus, centre, plus")
    lower = (f1 - f0) / (x1 - x0)
    upper = (f2 - f1) / (x2 - x1)
    larger = max(abs(upper), abs(lower))
    if larger == 0:
        raise ValueError(f"{node}: the step moves no frequency")
    mismatch = abs(upper - lower) / larger
    if mismatch > bound:
        raise ValueError(f"{node}: one-sided pushing {lower:.4g} and {upper:.4g} Hz/{unit} differ by "
                         f"{100 * mismatch:.1f} % (bound {100 * bound:.0f} %)")
    return {"node": node, "unit": _unit(unit), "slope": float((f2 - f0) / (x2 - x0)), "mismatch": float(mismatch),
            "one_sided": (float(lower), float(upper))}


def equivalent_current(voltage_density, transimpedance):
    """Norton current density at a node (A^2/Hz) from its noise voltage and its transimpedance.

    Both are given at each sampled phase (rows) and frequency (columns); the ratio is taken phase by
    phase and then averaged over the cycle.
    """
    density = np.asarray(voltage_density, dtype=float)
    impedance = np.asarray(transimpedance)
    if density.ndim != 2 or density.shape != impedance.shape or density.size == 0:
        raise ValueError("the noise voltage and the transimpedance must be phase by frequency arrays of one shape")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(impedance))):
        raise ValueError("the noise voltage or the transimpedance is not finite")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if np.any(np.abs(impedance) == 0):
        raise ValueError("a transimpedance is zero")
    return np.mean(density / np.abs(impedance) ** 2, axis=0)


def pushed_noise(frequencies, density, unit, pushing):
    """L(f) as a ratio (not in dB) of a slow source of the given density (unit^2/Hz) at a node of
    static pushing in Hz/unit: S_f = pushing^2 x density, L = S_f / (2 f^2)."""
    frequencies = _series(frequencies, "frequencies")
    density = _series(density, "density")
    if density.shape != frequencies.shape:
        raise ValueError("frequencies and density differ in length")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if _unit(unit) != pushing["unit"]:
        raise ValueError(f"a density in {unit}^2/Hz at a pushing in Hz/{pushing['unit']}")
    slope = float(pushing["slope"])
    if not np.isfinite(slope):
        raise ValueError("the pushing is not finite")
    return slope ** 2 * density / (2 * frequencies ** 2)


def isf_gain(gamma, transfer, q_max):
    """Frequency gain in Hz per ampere of a slow current that reaches the tank through a transfer
    (tank current per ampere) at each sampled phase: mean(Gamma x transfer) / (2 pi q_max)."""
    gamma = _series(gamma, "gamma")
    transfer = _series(np.real(np.asarray(transfer)), "transfer")
    if gamma.shape != transfer.shape:
        raise ValueError("gamma and transfer differ in length")
    return float(np.mean(gamma * transfer) / (2 * np.pi * _positive(q_max, "q_max")))
