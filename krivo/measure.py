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


# POWER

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
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("the window is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    delivered = np.interp(times, t, -voltage * current)
    energy = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))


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
