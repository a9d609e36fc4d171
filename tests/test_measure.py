import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from krivo import measure  # noqa: E402

NAN = float("nan")


def sine(frequency, cycles, phase=0.3, points=50):
    t = np.arange(int(cycles * points)) / (frequency * points)
    return t, 1.2 + 0.4 * np.sin(2 * np.pi * frequency * t + phase)


def square(period, duty, count, edge=40e-12, delay=0.1e-9, step=1e-12):
    """Trapezoid wave from 0 to 1.2 V whose edges cross 0.6 V at known times."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        rise = delay + k * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    t = np.arange(0.3e-12, count * period, step)
    return t, np.interp(t, corners_t, corners_v)


# EDGES

def test_edges_of_sine_at_known_phase():
    frequency, phase = 6e9, 0.3
    t, v = sine(frequency, 40, phase)
    offset = phase / (2 * np.pi)

    rising = measure.edges(t, v, 1.2)
    falling = measure.edges(t, v, 1.2, rising=False)

    assert len(rising) == 40 and len(falling) == 40
    assert rising == pytest.approx((np.arange(1, 41) - offset) / frequency, abs=0.5e-12)
    assert falling == pytest.approx((np.arange(40) + 0.5 - offset) / frequency, abs=0.5e-12)


def test_edges_of_square_wave_with_30_percent_duty():
    period = 1e-9
    t, v = square(period, 0.3, 10)

    rising = measure.edges(t, v, 0.6)
    falling = measure.edges(t, v, 0.6, rising=False)

    assert rising == pytest.approx(0.1e-9 + np.arange(10) * period, abs=1e-15)
    assert falling == pytest.approx(0.4e-9 + np.arange(10) * period, abs=1e-15)
    assert np.mean(falling - rising) / period == pytest.approx(0.3, abs=1e-6)


def test_edges_interpolate_between_samples():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.2, 1.0, 0.0]

    assert measure.edges(t, v, 0.4) == pytest.approx([1.25])
    assert measure.edges(t, v, 0.4, rising=False) == pytest.approx([2.6])


def test_sample_on_the_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.6, 0.6, 1.2, 0.0]

    assert measure.edges(t, v, 0.6) == pytest.approx([1.0])
    assert measure.edges(t, v, 0.6, rising=False) == pytest.approx([3.5])


def test_no_crossing_gives_no_edges():
    t = np.linspace(0, 1e-9, 11)
    assert measure.edges(t, np.full(11, 0.2), 0.6).size == 0


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, NAN, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_edges_reject_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.5)


def test_edges_reject_bad_level():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 1.0], NAN)


# FREQUENCY

def test_frequency_of_6_ghz_sine():
    t, v = sine(6e9, 40)
    assert measure.frequency(t, v, 1.2) == pytest.approx(6e9, rel=1e-4)


def test_frequency_window_picks_its_own_section():
    # 30 cycles at 6 GHz, then 5 GHz with continuous phase
    t = np.arange(0, 15e-9, 1 / 300e9)
    phase = np.where(t < 5e-9, 6e9 * t, 30 + 5e9 * (t - 5e-9))
    v = 0.6 + 0.4 * np.sin(2 * np.pi * phase + 0.3)

    assert measure.frequency(t, v, 0.6, t_stop=4.9e-9) == pytest.approx(6e9, rel=1e-4)
    assert measure.frequency(t, v, 0.6, t_start=5.5e-9) == pytest.approx(5e9, rel=1e-4)
    assert measure.frequency(t, v, 0.6, 1e-9, 4.5e-9) == pytest.approx(6e9, rel=1e-4)


def test_frequency_counts_intervals_not_edges():
    t = np.arange(0, 10.5) * 0.25
    v = np.tile([0.0, 1.0], 21)[:t.size]

    # Rising edges at 0.125, 0.625, ..., 2.125 s: 5 edges, 4 periods of 0.5 s
    assert measure.frequency(t, v, 0.5) == pytest.approx(2.0, rel=1e-12)


def test_frequency_needs_three_edges_in_the_window():
    t, v = sine(6e9, 40)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 1.2, t_start=1e-9, t_stop=1.3e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 1.2, t_start=2e-9, t_stop=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, np.full(t.size, 1.0), 1.2)


def test_frequency_rejects_bad_trace():
    t, v = sine(6e9, 40)
    v[100] = NAN
    with pytest.raises(ValueError):
        measure.frequency(t, v, 1.2)
    with pytest.raises(ValueError):
        measure.frequency(t[::-1], v, 1.2)


# PHASE ERRORS

PERIOD = 5e-9
REFERENCE = 1e-9 + PERIOD * np.arange(20)


def test_phase_error_of_late_feedback_is_positive():
    errors = measure.phase_errors(REFERENCE, REFERENCE + 100e-12, PERIOD)

    assert [t for t, _ in errors] == pytest.approx(list(REFERENCE))
    assert [e for _, e in errors] == pytest.approx([100e-12] * 20, abs=1e-16)


def test_phase_error_of_early_feedback_is_negative():
    errors = measure.phase_errors(REFERENCE, REFERENCE - 40e-12, PERIOD)
    assert [e for _, e in errors] == pytest.approx([-40e-12] * 20, abs=1e-16)


def test_phase_error_takes_nearest_feedback_edge():
    # Feedback 3 ns late is nearer the edge before it, 2 ns early. The first reference
    # edge lies more than half a period before the feedback record and is skipped.
    errors = measure.phase_errors(REFERENCE, REFERENCE + 3e-9, PERIOD)

    assert [t for t, _ in errors] == pytest.approx(list(REFERENCE[1:]))
    assert [e for _, e in errors] == pytest.approx([-2e-9] * 19, abs=1e-16)


def test_phase_error_skips_reference_edges_outside_the_record():
    errors = measure.phase_errors(REFERENCE, REFERENCE[3:16] + 100e-12, PERIOD)
    assert [t for t, _ in errors] == pytest.approx(list(REFERENCE[3:16]))


def test_phase_error_follows_each_cycle():
    expected = 100e-12 * np.exp(-np.arange(20) / 8) + 5e-12
    errors = measure.phase_errors(REFERENCE, REFERENCE + expected, PERIOD)
    assert [e for _, e in errors] == pytest.approx(list(expected), abs=1e-16)


def test_phase_error_missing_feedback_edge_raises():
    feedback = np.delete(REFERENCE + 100e-12, 7)
    with pytest.raises(ValueError):
        measure.phase_errors(REFERENCE, feedback, PERIOD)


@pytest.mark.parametrize("reference, feedback, period", [
    ([], REFERENCE, PERIOD),
    (REFERENCE, [], PERIOD),
    (REFERENCE, REFERENCE + 200e-9, PERIOD),
    (REFERENCE[::-1], REFERENCE, PERIOD),
    (REFERENCE, np.where(np.arange(20) == 4, NAN, REFERENCE), PERIOD),
    (REFERENCE, REFERENCE, 0.0),
    (REFERENCE, REFERENCE, -PERIOD),
    (REFERENCE, REFERENCE, NAN),
])
def test_phase_errors_reject_bad_input(reference, feedback, period):
    with pytest.raises(ValueError):
        measure.phase_errors(reference, feedback, period)


# SETTLING

def test_settling_of_exponential_step():
    # Within 25 ps of the last error from exp(-k/8) <= 0.25 + exp(-59/8), k >= 11.07
    errors = 100e-12 * np.exp(-np.arange(60) / 8) + 5e-12
    result = measure.settling(errors)

    assert result["settle_cycles"] == 12
    assert result["hold_cycles"] == 48
    assert result["final"] == pytest.approx(errors[-1], rel=1e-12)


def test_settling_within_band_from_the_start():
    result = measure.settling([10e-12, -10e-12, 5e-12, 0.0])
    assert result == {"settle_cycles": 0, "hold_cycles": 4, "final": 0.0}


def test_settling_counts_undershoot():
    result = measure.settling([100e-12, -40e-12, 10e-12, 0.0, 0.0, 0.0])
    assert (result["settle_cycles"], result["hold_cycles"]) == (2, 4)


@pytest.mark.parametrize("errors", [
    [0.0, 0.0, 80e-12, 0.0, 0.0, 30e-12, 0.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 30e-12, 0.0, 0.0, 80e-12, 0.0, 0.0, 0.0, 0.0],
])
def test_settling_starts_after_the_last_excursion(errors):
    result = measure.settling(errors)
    assert (result["settle_cycles"], result["hold_cycles"]) == (6, 4)


def test_settling_final_is_mean_of_tail():
    errors = [100e-12, 60e-12, 10e-12, 20e-12]
    result = measure.settling(errors, tail=2)

    assert result["final"] == pytest.approx(15e-12)
    assert (result["settle_cycles"], result["hold_cycles"]) == (2, 2)


def test_settling_never_settled():
    result = measure.settling([0.0, 0.0, 0.0, 100e-12], tail=2)
    assert (result["settle_cycles"], result["hold_cycles"]) == (4, 0)


def test_settling_tolerance_sets_the_band():
    errors = 100e-12 * np.exp(-np.arange(60) / 8) + 5e-12

    # 8 ln 2 = 5.5 and 8 ln 8 = 16.6
    assert measure.settling(errors, tolerance=50e-12)["settle_cycles"] == 6
    assert measure.settling(errors, tolerance=12.5e-12)["settle_cycles"] == 17


@pytest.mark.parametrize("errors, tail, tolerance", [
    ([], 1, 25e-12),
    ([0.0, NAN, 0.0], 1, 25e-12),
    ([0.0, math.inf], 1, 25e-12),
    ([[0.0, 1.0], [0.0, 1.0]], 1, 25e-12),
    ([0.0, 0.0], 0, 25e-12),
    ([0.0, 0.0], 3, 25e-12),
    ([0.0, 0.0], 1.5, 25e-12),
    ([0.0, 0.0], 1, -1e-12),
    ([0.0, 0.0], 1, NAN),
])
def test_settling_rejects_bad_input(errors, tail, tolerance):
    with pytest.raises(ValueError):
        measure.settling(errors, tolerance=tolerance, tail=tail)


# POWER

TIME = np.linspace(0, 100e-9, 101)


def test_power_of_supply_delivering_current():
    assert measure.power(TIME, np.full(101, -10e-3), 1.2, 0, 100e-9) == pytest.approx(12e-3, rel=1e-9)


def test_power_of_supply_absorbing_current_is_negative():
    assert measure.power(TIME, np.full(101, 10e-3), 1.2, 0, 100e-9) == pytest.approx(-12e-3, rel=1e-9)


def test_power_is_weighted_by_time():
    # -10 mA to 50 ns, a 1 ps step, then -20 mA, with few samples after the step
    t = np.concatenate((np.linspace(0, 50e-9, 101), [50.001e-9, 75e-9, 100e-9]))
    current = np.concatenate((np.full(101, -10e-3), np.full(3, -20e-3)))

    expected = 1.2 * (10e-3 * 50e-9 + 15e-3 * 1e-12 + 20e-3 * 49.999e-9) / 100e-9
    assert measure.power(t, current, 1.2, 0, 100e-9) == pytest.approx(expected, rel=1e-9)


def test_power_window_ends_between_samples():
    t = np.linspace(0, 100e-9, 11)
    current = -20e-3 * t / 100e-9

    # The mean current over 15 to 38 ns is that at 26.5 ns, -5.3 mA
    assert measure.power(t, current, 1.2, 15e-9, 38e-9) == pytest.approx(1.2 * 5.3e-3, rel=1e-9)


def test_power_with_voltage_trace():
    voltage = np.linspace(1.1, 1.3, 101)
    current = np.full(101, -10e-3)

    assert measure.power(TIME, current, voltage, 0, 100e-9) == pytest.approx(12e-3, rel=1e-9)
    assert measure.power(TIME, current, voltage, 50e-9, 100e-9) == pytest.approx(12.5e-3, rel=1e-9)


@pytest.mark.parametrize("t, current, voltage, t_start, t_stop", [
    (TIME, np.full(101, -10e-3), 1.2, -1e-9, 50e-9),
    (TIME, np.full(101, -10e-3), 1.2, 50e-9, 101e-9),
    (TIME, np.full(101, -10e-3), 1.2, 50e-9, 50e-9),
    (TIME, np.full(101, -10e-3), 1.2, 60e-9, 50e-9),
    (TIME, np.full(100, -10e-3), 1.2, 0, 50e-9),
    (TIME, np.full(101, -10e-3), np.full(100, 1.2), 0, 50e-9),
    (TIME, np.full(101, NAN), 1.2, 0, 50e-9),
    (TIME, np.full(101, -10e-3), NAN, 0, 50e-9),
    (TIME[::-1], np.full(101, -10e-3), 1.2, 0, 50e-9),
    ([], [], 1.2, 0, 50e-9),
    (TIME, np.full(101, -10e-3), 1.2, NAN, 50e-9),
])
def test_power_rejects_bad_input(t, current, voltage, t_start, t_stop):
    with pytest.raises(ValueError):
        measure.power(t, current, voltage, t_start, t_stop)


# TUNING

# Overlaps of 25 % and 40 % of the narrower band (20 % and 33 % of the wider)
BANDS = [(6.40e9, 6.60e9), (6.20e9, 6.45e9), (6.00e9, 6.30e9)]


@pytest.mark.parametrize("bands", [BANDS, BANDS[::-1]])
def test_band_overlap_is_the_least_pair(bands):
    assert measure.band_overlap(bands) == pytest.approx(25.0, rel=1e-9)


def test_band_overlap_worst_in_the_middle():
    bands = [(6.40e9, 6.60e9), (6.25e9, 6.50e9), (6.10e9, 6.30e9), (5.95e9, 6.20e9)]

    # 50 %, 25 % and 50 %
    assert measure.band_overlap(bands) == pytest.approx(25.0, rel=1e-9)


def test_band_overlap_of_disjoint_and_nested_bands():
    assert measure.band_overlap([(6.0e9, 6.1e9), (6.2e9, 6.3e9)]) == 0.0
    assert measure.band_overlap([(6.0e9, 6.4e9), (6.1e9, 6.2e9)]) == pytest.approx(100.0)


@pytest.mark.parametrize("bands", [
    [],
    [(6.0e9, 6.2e9)],
    [(6.0e9, 6.2e9), (6.1e9, 6.1e9)],
    [(6.0e9, 6.2e9), (6.3e9, 6.1e9)],
    [(6.0e9, 6.2e9), (NAN, 6.3e9)],
    [(6.0e9, 6.2e9), (6.1e9, math.inf)],
    [(6.0e9, 6.2e9, 6.4e9), (6.1e9, 6.3e9, 6.5e9)],
    [6.0e9, 6.2e9],
])
def test_band_overlap_rejects_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.band_overlap(bands)


@pytest.mark.parametrize("bands", [BANDS, BANDS[::-1]])
def test_tuning_range(bands):
    assert measure.tuning_range(bands) == pytest.approx((6.00e9, 6.60e9))


def test_tuning_range_takes_extremes_of_different_bands():
    bands = [(6.10e9, 6.30e9), (5.80e9, 6.05e9), (6.20e9, 6.70e9), (5.90e9, 6.00e9)]
    assert measure.tuning_range(bands) == pytest.approx((5.80e9, 6.70e9))


@pytest.mark.parametrize("bands", [[], [(6.0e9, 6.0e9)], [(NAN, 6.0e9)], [6.0e9, 6.2e9]])
def test_tuning_range_rejects_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.tuning_range(bands)


@pytest.mark.parametrize("centres, expected", [
    ([6.60e9, 6.48e9, 6.43e9, 6.40e9], 0.12e9),
    ([6.60e9, 6.57e9, 6.53e9, 6.40e9], 0.13e9),
    ([6.60e9, 6.55e9, 6.45e9, 6.42e9], 0.10e9),
    ([5.80e9, 5.90e9, 5.95e9], 0.10e9),
    ([6.00e9, 6.10e9, 6.02e9], 0.10e9),
])
def test_step_max(centres, expected):
    assert measure.step_max(centres) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("centres", [[], [6.0e9], [6.0e9, NAN], [[6.0e9, 6.1e9], [6.2e9, 6.3e9]]])
def test_step_max_rejects_bad_input(centres):
    with pytest.raises(ValueError):
        measure.step_max(centres)
