import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from krivo import skew  # noqa: E402

STOP = 6e-9


def pulse(rise, fall, high=True, edge=20e-12, step=1e-12):
    """0 to 1.2 V trace whose edges cross 0.6 V at rise and fall, inverted when high is False."""
    t = np.arange(0.3e-12, STOP, step)
    corners_t = [0.0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, STOP]
    corners_v = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    v = np.interp(t, corners_t, corners_v)
    return t, v if high else 1.2 - v


# EDGE SKEW

def test_skew_of_pmos_gate_against_nmos_gate():
    # Up gate falls at 2.060 ns, down gate rises at 2.015 ns: the up switch is 45 ps late
    t, up = pulse(2.060e-9, 2.470e-9, high=False)
    _, dn = pulse(2.015e-9, 2.440e-9)
    assert skew.edge_skew(t, up, False, dn, True, 0.6, 1e-9) == pytest.approx(45e-12, abs=0.1e-12)
    assert skew.edge_skew(t, up, True, dn, False, 0.6, 1e-9) == pytest.approx(30e-12, abs=0.1e-12)


def test_skew_changes_sign_with_the_traces_swapped():
    t, up = pulse(2.060e-9, 2.470e-9, high=False)
    _, dn = pulse(2.015e-9, 2.440e-9)
    forward = skew.edge_skew(t, up, False, dn, True, 0.6, 1e-9)
    backward = skew.edge_skew(t, dn, True, up, False, 0.6, 1e-9)
    assert backward == pytest.approx(-forward, abs=0.1e-12)
    assert backward == pytest.approx(-45e-12, abs=0.1e-12)


def test_skew_takes_the_first_edge_after_t_start():
    t, early = pulse(2.0e-9, 2.4e-9)
    _, late = pulse(3.5e-9, 3.9e-9)
    _, other = pulse(3.52e-9, 3.9e-9)
    first = np.maximum(early, late)
    assert skew.edge_skew(t, first, True, other, True, 0.6, 3e-9) == pytest.approx(-20e-12, abs=0.1e-12)
    assert skew.edge_skew(t, first, True, other, True, 0.6, 1e-9) == pytest.approx(-1.52e-9, abs=0.1e-12)


def test_skew_needs_edges():
    t, moving = pulse(2.0e-9, 2.4e-9)
    still = np.zeros_like(t)
    with pytest.raises(ValueError):
        skew.edge_skew(t, moving, True, still, True, 0.6, 1e-9)
    with pytest.raises(ValueError):
        skew.edge_skew(t, still, True, moving, True, 0.6, 1e-9)
    with pytest.raises(ValueError):
        skew.edge_skew(t, moving, True, moving, True, 0.6, 3e-9)


def test_skew_rejects_garbled_traces():
    t, moving = pulse(2.0e-9, 2.4e-9)
    with pytest.raises(ValueError):
        skew.edge_skew(t, moving[:-1], True, moving, True, 0.6, 1e-9)
    broken = moving.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        skew.edge_skew(t, moving, True, broken, True, 0.6, 1e-9)
    with pytest.raises(ValueError):
        skew.edge_skew(t, moving, True, moving, True, np.nan, 1e-9)


# DIP

def test_dip_of_known_depth():
    t = np.linspace(0, 5e-9, 5001)
    v = 0.6 - 0.085 * np.exp(-((t - 2.3e-9) / 50e-12) ** 2)
    assert skew.dip(t, v, 2e-9, 3e-9) == pytest.approx(0.085, rel=1e-3)


def test_dip_of_a_bump_is_zero():
    t = np.linspace(0, 5e-9, 5001)
    v = 0.6 + 0.04 * np.exp(-((t - 2.3e-9) / 50e-12) ** 2)
    assert skew.dip(t, v, 2e-9, 3e-9) == pytest.approx(0.0, abs=1e-9)
    assert skew.dip(t, v - 0.01 * (t > 2.8e-9), 2e-9, 3e-9) == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 3e-9), (2e-9, 6e-9), (3e-9, 2e-9), (np.nan, 3e-9)])
def test_dip_rejects_bad_window(t_start, t_stop):
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(ValueError):
        skew.dip(t, np.full_like(t, 0.6), t_start, t_stop)
