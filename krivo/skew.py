import numpy as np

from krivo import measure


def edge_skew(t, first, first_rising, second, second_rising, level, t_start):
    """First edge of one trace after t_start minus the nearest edge of another, in seconds.

    Each trace has its own edge direction, so a PMOS gate falling can be set against an NMOS gate
    rising. A positive skew means the first trace switches late.
    """
    t, first = measure._trace(t, first, "first")
    t, second = measure._trace(t, second, "second")
    t_start = measure._finite(t_start, "t_start")

    own = measure.edges(t, first, level, first_rising)
    own = own[own > t_start]
    others = measure.edges(t, second, level, second_rising)
    if own.size == 0:
        raise ValueError(f"no {'rising' if first_rising else 'falling'} edge of the first trace after {t_start:.6e} s")
    if others.size == 0:
        raise ValueError(f"no {'rising' if second_rising else 'falling'} edge of the second trace")
    return float(own[0] - others[np.argmin(np.abs(others - own[0]))])


def dip(t, v, t_start, t_stop):
    """Depth (V) of the lowest point of v between t_start and t_stop below its value at t_start."""
    t, v = measure._trace(t, v)
    t_start = measure._finite(t_start, "t_start")
    t_stop = measure._finite(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")
    window = (t >= t_start) & (t <= t_stop)
    return float(np.interp(t_start, t, v) - v[window].min())
