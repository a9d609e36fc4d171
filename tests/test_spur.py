import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import charge_pump  # noqa: E402
from krivo import spur  # noqa: E402

FREF = 200e6


# SPUR FROM RIPPLE

def test_spur_of_known_ripple():
    # 300 MHz/V and 10 uV give a peak deviation of 3 kHz, so beta/2 = 7.5e-6
    assert spur.spur_dbc(300e6, 10e-6, FREF) == pytest.approx(20 * np.log10(7.5e-6), abs=1e-9)
    assert spur.spur_dbc(300e6, 10e-6, FREF) == pytest.approx(-102.5, abs=0.01)


def test_spur_doubles_with_ripple_and_gain():
    base = spur.spur_dbc(300e6, 10e-6, FREF)
    assert spur.spur_dbc(300e6, 20e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(600e6, 10e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(300e6, 10e-6, 2 * FREF) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-6), (300e6, 0), (-300e6, 1e-6), (300e6, float("nan")),
                                          (None, 1e-6)])
def test_spur_refuses_bad_input(kvco, ripple):
    with pytest.raises((ValueError, TypeError)):
        spur.spur_dbc(kvco, ripple, FREF)


def test_worst_spur_in_both_orders():
    assert spur.worst([-50.0, -45.0]) == -45.0
    assert spur.worst([-45.0, -50.0]) == -45.0
    with pytest.raises(ValueError):
        spur.worst([])
    with pytest.raises(ValueError):
        spur.worst([-50.0, float("nan")])


# RIPPLE TONE

def test_tone_of_known_ripple():
    t = np.linspace(0, 20e-9, 8001)
    v = 0.6 + 2e-3 * np.sin(2 * np.pi * FREF * t + 0.3) + 5e-3 * np.cos(2 * np.pi * 2 * FREF * t)
    assert spur.tone(t, v, FREF, 5e-9, 2) == pytest.approx(2e-3, rel=1e-3)
    assert spur.tone(t, v, 2 * FREF, 5e-9, 4) == pytest.approx(5e-3, rel=1e-3)


def test_tone_ignores_a_ramp():
    t = np.linspace(0, 20e-9, 8001)
    v = 0.6 + 1e5 * t + 1e-3 * np.sin(2 * np.pi * FREF * t)
    assert spur.tone(t, v, FREF, 5e-9, 2) == pytest.approx(1e-3, rel=1e-3)


def test_tone_refuses_short_or_garbled_record():
    t = np.linspace(0, 10e-9, 1001)
    v = 1e-3 * np.sin(2 * np.pi * FREF * t)
    with pytest.raises(ValueError):
        spur.tone(t, v, FREF, 5e-9, 2)
    with pytest.raises(ValueError):
        spur.tone(t[::-1], v, FREF, 0, 1)
    with pytest.raises(ValueError):
        spur.tone(t, v[:-1], FREF, 0, 1)


def test_distinct_times_keeps_the_last_of_a_repeated_point():
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([5.0, 6.0, 7.0, 8.0])}
    clean = spur.distinct_times(table)
    assert list(clean["time"]) == [0.0, 1.0, 2.0]
    assert list(clean["v(a)"]) == [5.0, 7.0, 8.0]


def test_distinct_times_refuses_time_running_backwards_or_missing():
    with pytest.raises(ValueError):
        spur.distinct_times({"time": np.array([0.0, 2.0, 1.0]), "v(a)": np.zeros(3)})
    with pytest.raises(ValueError):
        spur.distinct_times({"v(a)": np.zeros(3)})


# ZERO-CHARGE PHASE

def test_zero_crossing_of_a_line_in_both_orders():
    errors = np.array([-20e-12, -5e-12, 10e-12, 30e-12])
    charges = 400e-6 * (errors - 3e-12)
    assert spur.zero_crossing(errors, charges) == pytest.approx(3e-12, rel=1e-9)
    assert spur.zero_crossing(errors[::-1], charges[::-1]) == pytest.approx(3e-12, rel=1e-9)
    assert spur.zero_crossing(errors, -charges) == pytest.approx(3e-12, rel=1e-9)


def test_zero_crossing_refuses_bad_input():
    with pytest.raises(ValueError):
        spur.zero_crossing([], [])
    with pytest.raises(ValueError):
        spur.zero_crossing([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        spur.zero_crossing([1.0, 2.0, 3.0], [-1.0, 1.0, -1.0])
    with pytest.raises(ValueError):
        spur.zero_crossing([1.0, 2.0], [-1.0, float("nan")])
    with pytest.raises(ValueError):
        spur.zero_crossing([1.0, 1.0], [-1.0, 1.0])


def test_next_phase_secant_then_false_position():
    def charge(error):
        return 400e-6 * (error + 7e-12) + 2e3 * (error + 7e-12) ** 2

    errors = [0.0, 5e-12]
    guess = spur.next_phase(errors, [charge(e) for e in errors])
    assert guess < 0
    errors.append(guess)
    errors.append(spur.next_phase(errors, [charge(e) for e in errors]))
    assert errors[-1] == pytest.approx(-7e-12, abs=0.01e-12)
    bracket = spur.next_phase([-20e-12, 10e-12], [charge(-20e-12), charge(10e-12)])
    assert -20e-12 < bracket < 10e-12


def test_next_phase_bisects_rather_than_repeat_a_point():
    # A noisy charge that would send false position back onto the point at -8.63 ps
    errors = [0.0, -10e-12, -8.63e-12]
    charges = [1.92e-15, -0.31e-15, -2.21e-15]
    guess = spur.next_phase(errors, charges)
    assert -8.63e-12 < guess < 0.0
    assert abs(guess - (-8.63e-12)) > 0.1e-12


def test_next_phase_refuses_flat_or_missing_charge():
    with pytest.raises(ValueError):
        spur.next_phase([0.0, 1e-12], [1e-15, 1e-15])
    with pytest.raises(ValueError):
        spur.next_phase([0.0], [1e-15])
    with pytest.raises(ValueError):
        spur.next_phase([0.0, 1e-12], [1e-15, float("nan")])


# DEAD ZONE

def test_deadzone_gain_of_a_linear_detector_and_of_a_dead_one():
    icp = 400e-6
    errors = [-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12]
    linear = charge_pump.deadzone_figures(errors, [icp * e for e in errors], icp)
    assert linear["deadzone_gain_5ps"] == pytest.approx(1.0, rel=1e-9)
    assert linear["deadzone_charge_fc_lag_10ps"] == pytest.approx(4.0, rel=1e-9)
    assert linear["deadzone_charge_fc_lead_10ps"] == pytest.approx(-4.0, rel=1e-9)

    dead = [icp * np.sign(e) * max(abs(e) - 8e-12, 0) + (1e-18 if e == 0 else 0) for e in errors]
    figures = charge_pump.deadzone_figures(errors, dead, icp)
    assert figures["deadzone_gain_5ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["deadzone_gain_10ps"] == pytest.approx(0.2, rel=1e-6)
