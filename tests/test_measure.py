import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402
from krivo import measure, spice  # noqa: E402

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


def pulses(spans, stop=4e-9, edge=20e-12, step=1e-12):
    """0 to 1.2 V pulses whose edges cross 0.6 V at the given (rise, fall) times."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall in spans:
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    t = np.arange(0.3e-12, stop, step)
    return t, np.interp(t, corners_t + [stop], corners_v + [corners_v[-1]])


BAD_TRACES = [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, NAN, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
]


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


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_edges_reject_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.5)


def test_edges_reject_bad_level():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 1.0], NAN)


# EDGES WITH HYSTERESIS

def test_hysteresis_edges_of_sine_at_known_phase():
    frequency, phase = 6e9, 0.3
    t, v = sine(frequency, 40, phase)
    offset = phase / (2 * np.pi)

    rising = measure.hysteresis_edges(t, v, 1.1, 1.3)
    falling = measure.hysteresis_edges(t, v, 1.1, 1.3, rising=False)

    # The first falling edge counts since the trace starts above 1.3 V.
    assert rising == pytest.approx((np.arange(1, 40) - offset) / frequency, abs=0.5e-12)
    assert falling == pytest.approx((np.arange(40) + 0.5 - offset) / frequency, abs=0.5e-12)


def test_hysteresis_edges_ignore_ringing_between_the_levels():
    t = np.arange(9.0)
    v = [-0.5, 0.05, -0.05, 0.5, 0.5, -0.5, 0.5, -0.05, 0.5]

    # The rise takes the last midpoint crossing before 0.1; the dip to -0.05 does not rearm.
    assert measure.hysteresis_edges(t, v, -0.1, 0.1) == pytest.approx([2 + 0.05 / 0.55, 5.5])
    assert measure.hysteresis_edges(t, v, -0.1, 0.1, rising=False) == pytest.approx([4.5])


def test_hysteresis_edges_take_the_midpoint_not_the_upper_level():
    t = np.arange(5.0)
    v = [-0.5, -0.2, 0.02, 0.08, 0.5]
    assert measure.hysteresis_edges(t, v, -0.1, 0.1) == pytest.approx([1 + 0.2 / 0.22])


def test_hysteresis_edges_skip_a_first_swing_that_starts_between_the_levels():
    t = np.arange(5.0)
    v = [-0.05, 0.5, -0.5, 0.5, 0.5]
    assert measure.hysteresis_edges(t, v, -0.1, 0.1) == pytest.approx([2.5])
    assert measure.hysteresis_edges(t, -np.array(v), -0.1, 0.1, rising=False) == pytest.approx([2.5])


def test_hysteresis_edges_need_a_swing_past_both_levels():
    t = np.linspace(0, 1e-9, 11)
    v = 0.6 + 0.05 * (-1.0) ** np.arange(11)

    assert measure.edges(t, v, 0.6).size == 5
    assert measure.hysteresis_edges(t, v, 0.5, 0.7).size == 0


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_hysteresis_edges_reject_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.hysteresis_edges(t, v, -0.1, 0.1)


@pytest.mark.parametrize("low, high", [(0.1, -0.1), (0.1, 0.1), (NAN, 0.1), (-0.1, math.inf)])
def test_hysteresis_edges_reject_bad_levels(low, high):
    with pytest.raises(ValueError):
        measure.hysteresis_edges([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], low, high)


# LAST EDGE

@pytest.mark.parametrize("moment, expected", [(2.5, 2.0), (2.0, 1.0), (10.0, 3.0), (1.0001, 1.0)])
def test_last_edge_before(moment, expected):
    assert measure.last_edge_before([1.0, 2.0, 3.0], moment) == expected


@pytest.mark.parametrize("times, moment", [
    ([1.0, 2.0, 3.0], 1.0),
    ([1.0, 2.0, 3.0], 0.5),
    ([], 2.0),
    ([1.0, NAN, 3.0], 2.0),
    ([1.0, 3.0, 2.0], 2.5),
    ([1.0, 2.0, 3.0], NAN),
])
def test_last_edge_before_rejects_missing_edge(times, moment):
    with pytest.raises(ValueError):
        measure.last_edge_before(times, moment)


# DIVISION RATIO

def test_division_ratio_of_divide_by_30():
    inputs = np.arange(100) * 1e-9
    assert measure.division_ratio(inputs, [0.5e-9, 30.5e-9, 60.5e-9, 90.5e-9]) == 30
    assert measure.division_ratio(inputs, [0.5e-9, 15.5e-9, 30.5e-9]) == 15


def test_division_ratio_window_takes_first_output_edge_not_last():
    # An input edge on each output edge: 60 in [0, 60 ns), not 61
    inputs = np.arange(100) * 1e-9
    assert measure.division_ratio(inputs, inputs[[0, 30, 60]]) == 30


def test_division_ratio_counts_a_missed_input_edge():
    inputs = np.delete(np.arange(100) * 1e-9, 40)
    assert measure.division_ratio(inputs, [0.5e-9, 30.5e-9, 60.5e-9]) == 29.5


@pytest.mark.parametrize("inputs, outputs", [
    (np.arange(100) * 1e-9, [0.5e-9]),
    (np.arange(100) * 1e-9, []),
    ([], [0.5e-9, 30.5e-9]),
    (np.arange(100) * 1e-9, [30.5e-9, 0.5e-9]),
    (np.arange(100) * 1e-9, [0.5e-9, NAN]),
    (np.where(np.arange(100) == 7, NAN, np.arange(100) * 1e-9), [0.5e-9, 30.5e-9]),
])
def test_division_ratio_rejects_bad_edges(inputs, outputs):
    with pytest.raises(ValueError):
        measure.division_ratio(inputs, outputs)


# DIVISION CHECK

F_IN = 6e9
SETTLE = 3e-9


def divided(ratio, stop_at=None, cycles=24):
    """Differential output of a divider clocked at F_IN, 50 samples an input cycle after SETTLE."""
    t = np.arange(int((SETTLE * F_IN + cycles) * 50)) / (F_IN * 50)
    v = 0.3 * np.sin(2 * np.pi * F_IN / ratio * t)
    if stop_at is not None:
        v[t > stop_at] = 0.3
    return t, v


def test_divides_by_two():
    t, v = divided(2)
    assert measure.divides(t, v, F_IN, 2, SETTLE, -0.1, 0.1)


@pytest.mark.parametrize("ratio", [1, 4])
def test_divides_rejects_another_ratio(ratio):
    t, v = divided(ratio)
    assert not measure.divides(t, v, F_IN, 2, SETTLE, -0.1, 0.1)


def test_divides_checks_the_given_ratio():
    t, v = divided(4)
    assert measure.divides(t, v, F_IN, 4, SETTLE, -0.1, 0.1)
    assert not measure.divides(t, v, F_IN, 8, SETTLE, -0.1, 0.1)


def test_divides_fails_when_the_output_stops():
    t, v = divided(2, stop_at=SETTLE + 12 / F_IN)
    assert not measure.divides(t, v, F_IN, 2, SETTLE, -0.1, 0.1)


def test_divides_fails_on_a_small_swing():
    t, v = divided(2)
    assert not measure.divides(t, v / 4, F_IN, 2, SETTLE, -0.1, 0.1)


def test_divides_fails_on_a_slow_divider():
    t = np.arange(int((SETTLE * F_IN + 24) * 50)) / (F_IN * 50)
    assert not measure.divides(t, 0.3 * np.sin(2 * np.pi * F_IN / 2.2 * t), F_IN, 2, SETTLE, -0.1, 0.1)


@pytest.mark.parametrize("change", [
    {"v": lambda t, v: v[:-1]},
    {"v": lambda t, v: np.where(np.arange(v.size) == 500, NAN, v)},
    {"t": lambda t, v: t[::-1]},
    {"frequency": 0.0},
    {"frequency": -F_IN},
    {"ratio": 0.0},
    {"t_start": NAN},
    {"t_start": 1e-6},
    {"low": 0.1, "high": -0.1},
])
def test_divides_rejects_bad_input(change):
    t, v = divided(2)
    arguments = {"frequency": F_IN, "ratio": 2, "t_start": SETTLE, "low": -0.1, "high": 0.1}
    arguments.update({key: value for key, value in change.items() if key not in ("t", "v")})
    if "v" in change:
        v = change["v"](t, v)
    if "t" in change:
        t = change["t"](t, v)
    with pytest.raises(ValueError):
        measure.divides(t, v, **arguments)


# FUNDAMENTAL

def cosine(amplitude, phase, frequency=6e9, cycles=40, points=200):
    t = np.arange(cycles * points + 1) / (frequency * points)
    w = 2 * np.pi * frequency
    v = 1.2 + amplitude * np.cos(w * t + phase) + 0.1 * np.cos(2 * w * t)
    return t, v


@pytest.mark.parametrize("phase", [0.3, -0.3, 2.5])
def test_fundamental_amplitude_and_phase(phase):
    t, v = cosine(0.4, phase)
    value = measure.fundamental(t, v, 6e9, 1e-9, 20)

    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(value) == pytest.approx(phase, abs=1e-3)


def test_fundamental_of_capacitor_current():
    # i = C dv/dt with C = 14 fF gives Y = j w C
    frequency, capacitance = 6e9, 14e-15
    t, v = cosine(0.4, 0.3)
    w = 2 * np.pi * frequency
    current = -capacitance * w * (0.4 * np.sin(w * t + 0.3) + 0.2 * np.sin(2 * w * t))

    voltage = measure.fundamental(t, v, frequency, 0.5e-9, 30)
    admittance = measure.fundamental(t, current, frequency, 0.5e-9, 30) / voltage
    assert admittance.imag / w == pytest.approx(capacitance, rel=1e-3)
    assert abs(admittance.real) < 1e-3 * abs(admittance.imag)


@pytest.mark.parametrize("frequency, t_start, cycles", [
    (6e9, -1e-9, 10),
    (6e9, 6e-9, 10),
    (6e9, 1e-9, 0),
    (6e9, 1e-9, 2.5),
    (6e9, 1e-9, NAN),
    (6e9, 1e-9, math.inf),
    (0.0, 1e-9, 10),
    (-6e9, 1e-9, 10),
    (NAN, 1e-9, 10),
    (6e9, NAN, 10),
])
def test_fundamental_rejects_bad_window(frequency, t_start, cycles):
    t, v = cosine(0.4, 0.3)
    with pytest.raises(ValueError):
        measure.fundamental(t, v, frequency, t_start, cycles)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_fundamental_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.fundamental(t, v, 1.0, 0.0, 1)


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


# PULSES

@pytest.mark.parametrize("spans, t_start, expected", [
    ([(1e-9, 1.2e-9), (2e-9, 2.5e-9)], 0.5e-9, 0.2e-9),
    ([(1e-9, 1.2e-9), (2e-9, 2.5e-9)], 1.5e-9, 0.5e-9),
    ([(1e-9, 1.5e-9), (2e-9, 2.2e-9)], 0.5e-9, 0.5e-9),
    ([(1e-9, 1.5e-9), (2e-9, 2.2e-9)], 1.5e-9, 0.2e-9),
])
def test_pulse_width_of_first_pulse_after_start(spans, t_start, expected):
    t, v = pulses(spans)
    assert measure.pulse_width(t, v, 0.6, t_start) == pytest.approx(expected, abs=1e-15)


def test_pulse_width_of_low_pulses_measures_the_high_time():
    t, v = pulses([(1e-9, 1.2e-9), (2e-9, 2.5e-9)])
    assert measure.pulse_width(t, 1.2 - v, 0.6, 0.5e-9) == pytest.approx(0.8e-9, abs=1e-15)


def test_pulse_width_is_zero_without_a_pulse():
    t, v = pulses([(1e-9, 1.2e-9)])
    assert measure.pulse_width(t, v, 0.6, 1.5e-9) == 0.0
    assert measure.pulse_width(t, np.zeros(t.size), 0.6, 1.5e-9) == 0.0


def test_pulse_width_of_pulse_that_never_ends():
    t, v = pulses([(1e-9, 1.2e-9), (2e-9, 5e-9)])
    with pytest.raises(ValueError):
        measure.pulse_width(t, v, 0.6, 1.5e-9)


def test_pulse_width_of_pulse_under_way_at_start():
    t, v = pulses([(1e-9, 1.5e-9)])
    with pytest.raises(ValueError):
        measure.pulse_width(t, v, 0.6, 1.2e-9)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_pulse_width_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.pulse_width(t, v, 0.5, 0.0)


@pytest.mark.parametrize("level, t_start", [(NAN, 0.5e-9), (0.6, NAN), (0.6, 5e-9)])
def test_pulse_width_rejects_bad_level_or_start(level, t_start):
    t, v = pulses([(1e-9, 1.2e-9)])
    with pytest.raises(ValueError):
        measure.pulse_width(t, v, level, t_start)


# COMPLEMENT SKEW

def test_complement_skew_signs():
    t, true = pulses([(1.0e-9, 1.5e-9)])
    _, complement = pulses([(0.2e-9, 1.02e-9), (1.47e-9, 3e-9)])

    # Rise 20 ps early against the complement's fall, fall 30 ps late against its rise
    rise, fall = measure.complement_skew(t, true, complement, 0.6, 0.5e-9)
    assert rise == pytest.approx(-20e-12, abs=1e-15)
    assert fall == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("spans, expected", [
    ([(0.2e-9, 0.9e-9), (0.95e-9, 1.05e-9), (1.5e-9, 3e-9)], -50e-12),
    ([(0.2e-9, 0.95e-9), (1.0e-9, 1.1e-9), (1.5e-9, 3e-9)], 50e-12),
])
def test_complement_skew_takes_nearest_opposite_edge(spans, expected):
    t, true = pulses([(1.0e-9, 1.5e-9)])
    _, complement = pulses(spans)
    assert measure.complement_skew(t, true, complement, 0.6, 0.5e-9)[0] == pytest.approx(expected, abs=1e-15)


def test_complement_skew_takes_first_edge_after_start():
    t, true = pulses([(1.0e-9, 1.5e-9), (2.5e-9, 3.0e-9)])
    _, complement = pulses([(0.2e-9, 1.01e-9), (1.49e-9, 2.54e-9), (2.98e-9, 3.9e-9)])

    assert measure.complement_skew(t, true, complement, 0.6, 0.5e-9) == pytest.approx((-10e-12, 10e-12), abs=1e-15)
    assert measure.complement_skew(t, true, complement, 0.6, 2e-9) == pytest.approx((-40e-12, 20e-12), abs=1e-15)


def test_complement_skew_without_edges():
    t, true = pulses([(1.0e-9, 1.5e-9)])
    _, complement = pulses([(0.2e-9, 1.02e-9), (1.47e-9, 3e-9)])
    with pytest.raises(ValueError):
        measure.complement_skew(t, true, complement, 0.6, 2e-9)
    with pytest.raises(ValueError):
        measure.complement_skew(t, true, np.full(t.size, 1.2), 0.6, 0.5e-9)


@pytest.mark.parametrize("change", ["short", "nan", "reversed", "level"])
def test_complement_skew_rejects_bad_input(change):
    t, true = pulses([(1.0e-9, 1.5e-9)])
    _, complement = pulses([(0.2e-9, 1.02e-9), (1.47e-9, 3e-9)])
    level = 0.6
    if change == "short":
        complement = complement[:-1]
    elif change == "nan":
        true[100] = NAN
    elif change == "reversed":
        t = t[::-1]
    else:
        level = NAN
    with pytest.raises(ValueError):
        measure.complement_skew(t, true, complement, level, 0.5e-9)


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


TIME = np.linspace(0, 100e-9, 101)


# SETTLE TIME

def test_settle_time_of_exponential():
    # Within 1 % of 1 V from tau ln 100
    t = np.linspace(0, 1e-6, 100001)
    v = 1.0 - np.exp(-t / 100e-9)

    assert measure.settle_time(t, v, 1.0, 0.01) == pytest.approx(100e-9 * np.log(100), abs=10e-12)
    assert measure.settle_time(t, v, 1.0, 0.02) == pytest.approx(100e-9 * np.log(50), abs=10e-12)
    assert measure.settle_time(t, 2.0 - v, 1.0, 0.01) == pytest.approx(100e-9 * np.log(100), abs=10e-12)


@pytest.mark.parametrize("v", [
    [0.0, 0.0, 1.5, 1.0, 1.0, 1.03, 1.0, 1.0, 1.0, 1.0],
    [0.0, 0.0, 1.03, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.0],
    [0.0, 0.0, 1.5, 1.0, 1.0, 0.97, 1.0, 1.0, 1.0, 1.0],
])
def test_settle_time_after_the_last_excursion(v):
    assert measure.settle_time(np.arange(10.0), v, 1.0, 0.01) == 6.0


def test_settle_time_within_band_from_the_start():
    assert measure.settle_time([2.0, 3.0, 4.0], [1.005, 0.995, 1.0], 1.0, 0.01) == 2.0


def test_settle_time_never_settled():
    assert measure.settle_time(np.arange(5.0), [0.0, 1.0, 1.0, 1.0, 0.5], 1.0, 0.01) is None


def test_settle_time_of_negative_target():
    assert measure.settle_time(np.arange(5.0), [0.0, -0.5, -1.1, -1.0, -1.0], -1.0, 0.05) == 3.0


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_settle_time_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 1.0, 0.01)


@pytest.mark.parametrize("target, band", [(NAN, 0.01), (1.0, NAN), (1.0, -0.01), (math.inf, 0.01)])
def test_settle_time_rejects_bad_target(target, band):
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], target, band)


# AVERAGE

def test_average_of_ramp_between_samples():
    t = np.linspace(0, 100e-9, 11)
    assert measure.average(t, 2.0 * t / 100e-9, 15e-9, 38e-9) == pytest.approx(0.53, rel=1e-12)


def test_average_is_weighted_by_time():
    t = [0.0, 1.0, 1.001, 4.0]
    v = [1.0, 1.0, 3.0, 3.0]
    expected = (1.0 + 0.001 * 2.0 + 2.999 * 3.0) / 4.0
    assert measure.average(t, v, 0.0, 4.0) == pytest.approx(expected, rel=1e-12)


def test_average_keeps_the_sign():
    assert measure.average(TIME, np.full(101, -3e-6), 10e-9, 20e-9) == pytest.approx(-3e-6, rel=1e-12)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 50e-9), (50e-9, 101e-9), (50e-9, 50e-9), (60e-9, 50e-9),
                                             (NAN, 50e-9), (0.0, NAN)])
def test_average_rejects_bad_window(t_start, t_stop):
    with pytest.raises(ValueError):
        measure.average(TIME, np.ones(101), t_start, t_stop)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_average_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.average(t, v, 0.0, 0.5)


# POWER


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


# MISMATCH

@pytest.mark.parametrize("first, second, expected", [
    (190e-6, 180e-6, 200 * 10 / 370),
    (180e-6, 190e-6, -200 * 10 / 370),
    (100e-6, 0.0, 200.0),
    (185e-6, 185e-6, 0.0),
])
def test_mismatch(first, second, expected):
    assert measure.mismatch(first, second) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.0, 0.0), (-185e-6, 185e-6), (185e-6, -1e-6), (NAN, 185e-6),
                                           (185e-6, math.inf)])
def test_mismatch_rejects_bad_currents(first, second):
    with pytest.raises(ValueError):
        measure.mismatch(first, second)


# PASSING RANGE

SWEEP = {4.0: True, 4.5: False, 5.0: True, 5.5: True, 6.0: True, 6.5: True, 7.0: False, 8.0: True}


def test_passing_range_stops_at_the_first_failure_each_side():
    assert measure.passing_range(SWEEP, 6.0) == (5.0, 6.5)


def test_passing_range_in_any_order():
    shuffled = {key: SWEEP[key] for key in [8.0, 5.5, 4.0, 7.0, 6.0, 4.5, 6.5, 5.0]}
    assert measure.passing_range(shuffled, 6.0) == (5.0, 6.5)


@pytest.mark.parametrize("failing, expected", [(5.5, (6.0, 6.5)), (6.5, (5.0, 6.0))])
def test_passing_range_of_unequal_sides(failing, expected):
    assert measure.passing_range({**SWEEP, failing: False}, 6.0) == expected


def test_passing_range_reaches_the_sweep_ends():
    assert measure.passing_range({4.0: True, 6.0: True, 10.0: True}, 6.0) == (4.0, 10.0)
    assert measure.passing_range({6.0: True}, 6.0) == (6.0, 6.0)


@pytest.mark.parametrize("passed, centre", [
    ({}, 6.0),
    ({**SWEEP, 6.0: False}, 6.0),
    (SWEEP, 6.2),
    ({**SWEEP, NAN: True}, 6.0),
])
def test_passing_range_rejects_missing_or_failing_centre(passed, centre):
    with pytest.raises(ValueError):
        measure.passing_range(passed, centre)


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


# LOCAL SLOPE

def test_local_slope_of_quadratic():
    x = np.linspace(0.3, 0.9, 7)
    y = 6e9 + 250e6 * (x - 0.6) - 400e6 * (x - 0.6) ** 2
    assert measure.local_slope(list(zip(x, y)), 0.6) == pytest.approx(250e6, rel=1e-9)
    assert measure.local_slope(list(zip(x, y)), 0.4) == pytest.approx(250e6 + 160e6, rel=1e-9)


def test_local_slope_sign_follows_data():
    x = np.linspace(0.3, 0.9, 7)
    assert measure.local_slope(list(zip(x, -3 * x)), 0.6) == pytest.approx(-3)


def test_local_slope_uses_nearest_points_in_any_order():
    # A kink far from the point must not move the slope there, whichever end it lies at.
    x = np.linspace(0.0, 1.0, 11)
    y = np.where(x > 0.8, 10 * x, x)
    forward = measure.local_slope(list(zip(x, y)), 0.3)
    backward = measure.local_slope(list(zip(x[::-1], y[::-1])), 0.3)
    assert forward == pytest.approx(1.0) and backward == pytest.approx(1.0)
    y = np.where(x < 0.2, 10 * x, x)
    assert measure.local_slope(list(zip(x, y)), 0.7) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [[], [(0, 1), (1, 2)], [(0, 1), (1, np.nan), (2, 3)], [(0, 1, 2)],
                                    [(0.5, 1), (0.5, 2), (0.5, 3)]])
def test_local_slope_refuses_bad_points(points):
    with pytest.raises(ValueError):
        measure.local_slope(points, 0.5)


# ENVELOPE

def test_envelope_reads_growing_amplitude():
    t = np.linspace(0, 40e-9, 40 * 6 * 50 + 1)
    amplitude = 0.1 + 0.005e9 * t
    plus = 1.2 + amplitude * np.sin(2 * np.pi * 6e9 * t)
    minus = 1.2 - amplitude * np.sin(2 * np.pi * 6e9 * t)
    rows = measure.envelope(t, plus, minus, 10e-9)
    assert rows.shape == (4, 2)
    assert rows[:, 0] == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9])
    # the largest swing in each window is near its end
    assert rows[:, 1] == pytest.approx(0.1 + 0.005e9 * np.array([10e-9, 20e-9, 30e-9, 40e-9]), rel=1e-2)


def test_envelope_is_single_ended_and_ignores_sign():
    t = np.linspace(0, 10e-9, 3001)
    plus = 1.2 + 0.3 * np.sin(2 * np.pi * 6e9 * t)
    minus = 1.2 - 0.3 * np.sin(2 * np.pi * 6e9 * t)
    forward = measure.envelope(t, plus, minus, 2e-9)[:, 1]
    swapped = measure.envelope(t, minus, plus, 2e-9)[:, 1]
    assert forward == pytest.approx(0.3, rel=3e-3)
    assert swapped == pytest.approx(forward)


@pytest.mark.parametrize("width", [0, -1e-9, 20e-9, np.nan])
def test_envelope_refuses_bad_window(width):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.envelope(t, np.ones_like(t), np.zeros_like(t), width)


def test_envelope_refuses_garbled_traces():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.envelope(t, np.ones(100), np.zeros_like(t), 1e-9)
    with pytest.raises(ValueError):
        measure.envelope(t[::-1], np.ones_like(t), np.zeros_like(t), 1e-9)
    bad = np.ones_like(t)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.envelope(t, bad, np.zeros_like(t), 1e-9)


# CLASS-C SHAPE

def truncated_cosine(half_angle, frequency=6e9, cycles=12, points=200, phase=0.0, peak=4e-3):
    """Drain current pulses of a class-C device, cos(theta) above cos(half_angle), scaled to peak."""
    t = np.arange(cycles * points + 1) / (frequency * points)
    theta = 2 * np.pi * frequency * t + phase
    floor = math.cos(half_angle)
    return t, peak * np.maximum(np.cos(theta) - floor, 0.0) / (1 - floor)


def threshold_angle(half_angle, fraction):
    floor = math.cos(half_angle)
    return 2 * math.degrees(math.acos(floor + fraction * (1 - floor)))


def pulse_efficiency(half_angle):
    # Fundamental over dc of one truncated cosine, halved for the pair's two devices
    return (half_angle - math.sin(half_angle) * math.cos(half_angle)) / (
        2 * (math.sin(half_angle) - half_angle * math.cos(half_angle)))


def test_conduction_of_half_wave_rectified_cosine_is_180_degrees():
    t, current = truncated_cosine(math.pi / 2)
    assert measure.conduction_angle(t, current, 6e9, 0.3e-9, 10, fraction=1e-6) == pytest.approx(180, abs=0.1)
    assert measure.conduction_angle(t, current, 6e9, 0.3e-9, 10) == pytest.approx(
        threshold_angle(math.pi / 2, 0.05), abs=0.1)


@pytest.mark.parametrize("degrees", [60, 120, 150, 240])
def test_conduction_of_truncated_cosine_is_its_own_angle(degrees):
    half_angle = math.radians(degrees) / 2
    t, current = truncated_cosine(half_angle, phase=0.7, points=720)
    # The pulse's foot is a kink that linear interpolation places within one sample (0.5 degrees) at each edge
    assert measure.conduction_angle(t, current, 6e9, 0.3e-9, 10) == pytest.approx(
        threshold_angle(half_angle, 0.05), abs=0.2)
    assert measure.conduction_angle(t, current, 6e9, 0.3e-9, 10, fraction=1e-6) == pytest.approx(degrees, abs=1.0)


def test_conduction_is_a_share_of_the_cycle_not_of_the_record():
    # The same pulses read at twice their frequency would cover twice the angle
    t, current = truncated_cosine(math.radians(60))
    assert measure.conduction_angle(t, current, 6e9, 0.3e-9, 10) < 120
    assert measure.conduction_angle(t, current, 3e9, 0.3e-9, 5) == pytest.approx(
        measure.conduction_angle(t, current, 6e9, 0.3e-9, 10), abs=0.2)


def test_conduction_of_a_device_that_never_turns_off_is_360():
    t, current = truncated_cosine(math.pi / 2)
    assert measure.conduction_angle(t, current + 1e-3, 6e9, 0.3e-9, 10) == pytest.approx(360)


def test_conduction_refuses_reversed_current():
    t, current = truncated_cosine(math.radians(60))
    with pytest.raises(ValueError):
        measure.conduction_angle(t, -current, 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.conduction_angle(t, np.zeros_like(current), 6e9, 0.3e-9, 10)


@pytest.mark.parametrize("frequency, t_start, cycles, fraction", [
    (6e9, 0.3e-9, 20, 0.05),
    (6e9, -0.1e-9, 5, 0.05),
    (6e9, 0.3e-9, 0, 0.05),
    (0.0, 0.3e-9, 5, 0.05),
    (NAN, 0.3e-9, 5, 0.05),
    (6e9, 0.3e-9, 5, 0.0),
    (6e9, 0.3e-9, 5, 1.0),
    (6e9, 0.3e-9, 5, NAN),
])
def test_conduction_refuses_bad_window_or_fraction(frequency, t_start, cycles, fraction):
    t, current = truncated_cosine(math.radians(60))
    with pytest.raises(ValueError):
        measure.conduction_angle(t, current, frequency, t_start, cycles, fraction=fraction)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_conduction_refuses_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.conduction_angle(t, v, 1.0, 0.0, 1)


def test_efficiency_of_a_switching_pair_is_two_over_pi():
    frequency = 6e9
    t = np.arange(12 * 400 + 1) / (frequency * 400)
    first = np.where(np.sin(2 * np.pi * frequency * t + 0.4) >= 0, 2.25e-3, 0.0)
    second = 2.25e-3 - first
    assert measure.current_efficiency(t, first, second, frequency, 0.3e-9, 10) == pytest.approx(2 / math.pi, rel=2e-3)


@pytest.mark.parametrize("degrees", [40, 120, 180, 240])
def test_efficiency_of_class_c_pulses(degrees):
    half_angle = math.radians(degrees) / 2
    t, first = truncated_cosine(half_angle)
    _, second = truncated_cosine(half_angle, phase=math.pi)
    efficiency = measure.current_efficiency(t, first, second, 6e9, 0.3e-9, 10)
    assert efficiency == pytest.approx(pulse_efficiency(half_angle), rel=2e-3)
    assert measure.current_efficiency(t, second, first, 6e9, 0.3e-9, 10) == pytest.approx(efficiency)


def test_efficiency_rises_toward_one_as_pulses_narrow():
    readings = []
    for degrees in (240, 180, 120, 40):
        half_angle = math.radians(degrees) / 2
        t, first = truncated_cosine(half_angle)
        _, second = truncated_cosine(half_angle, phase=math.pi)
        readings.append(measure.current_efficiency(t, first, second, 6e9, 0.3e-9, 10))
    assert readings == sorted(readings)
    assert 0.97 < readings[-1] < 1.0


def test_efficiency_refuses_missing_or_reversed_current():
    t, first = truncated_cosine(math.radians(120))
    _, second = truncated_cosine(math.radians(120), phase=math.pi)
    with pytest.raises(ValueError):
        measure.current_efficiency(t, -first, -second, 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.current_efficiency(t, first, second[:-1], 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.current_efficiency(t, first, second, 6e9, 0.3e-9, 20)
    with pytest.raises(ValueError):
        measure.current_efficiency(t[:0], first[:0], second[:0], 6e9, 0.0, 1)


def tank_swing(differential, frequency=6e9, cycles=12, points=200, phase=0.0):
    """Tank sides around 0.9 V whose difference is differential * cos(theta)."""
    t = np.arange(cycles * points + 1) / (frequency * points)
    half = 0.5 * differential * np.cos(2 * np.pi * frequency * t + phase)
    return t, 0.9 + half, 0.9 - half


def test_tank_resistance_of_sine_currents():
    # (first - second) / 2 is -1 mA cos(theta) against 0.62 V cos(theta) across the tank
    t, plus, minus = tank_swing(0.62)
    theta = 2 * np.pi * 6e9 * t
    first, second = 1e-3 * (1 - np.cos(theta)), 1e-3 * (1 + np.cos(theta))
    assert measure.tank_resistance(t, plus, minus, first, second, 6e9, 0.3e-9, 10) == pytest.approx(620, rel=1e-3)
    assert measure.tank_resistance(t, plus, minus, 2 * first, 2 * second, 6e9, 0.3e-9, 10) == pytest.approx(
        310, rel=1e-3)
    assert measure.tank_resistance(t, minus, plus, second, first, 6e9, 0.3e-9, 10) == pytest.approx(620, rel=1e-3)


@pytest.mark.parametrize("degrees", [60, 120, 180])
def test_tank_resistance_of_class_c_pulses_gives_the_amplitude(degrees):
    half_angle = math.radians(degrees) / 2
    t, plus, minus = tank_swing(0.6)
    _, first = truncated_cosine(half_angle, phase=math.pi)
    _, second = truncated_cosine(half_angle)
    fundamental = 4e-3 * (half_angle - math.sin(half_angle) * math.cos(half_angle)) / (
        math.pi * (1 - math.cos(half_angle)))
    resistance = measure.tank_resistance(t, plus, minus, first, second, 6e9, 0.3e-9, 10)
    assert resistance == pytest.approx(0.6 / fundamental, rel=2e-3)

    # A_diff = eta * I_tail * Rp
    efficiency = measure.current_efficiency(t, first, second, 6e9, 0.3e-9, 10)
    tail = measure.average(t, first + second, 0.3e-9, 0.3e-9 + 10 / 6e9)
    assert efficiency * tail * resistance == pytest.approx(0.6, rel=2e-3)


def test_tank_resistance_is_a_ratio_of_magnitudes():
    # A current 30 degrees off the voltage reads the same as one exactly opposite it
    t, plus, minus = tank_swing(0.62)
    _, shifted_plus, shifted_minus = tank_swing(0.62, phase=math.radians(30))
    theta = 2 * np.pi * 6e9 * t
    first, second = 1e-3 * (1 - np.cos(theta)), 1e-3 * (1 + np.cos(theta))
    assert measure.tank_resistance(t, shifted_plus, shifted_minus, first, second, 6e9, 0.3e-9, 10) == pytest.approx(
        measure.tank_resistance(t, plus, minus, first, second, 6e9, 0.3e-9, 10), rel=1e-6)


def test_tank_resistance_refuses_a_swapped_side_or_sign():
    t, plus, minus = tank_swing(0.6)
    _, first = truncated_cosine(math.radians(60), phase=math.pi)
    _, second = truncated_cosine(math.radians(60))
    for case in [(minus, plus, first, second), (plus, minus, second, first), (plus, minus, -first, -second)]:
        with pytest.raises(ValueError):
            measure.tank_resistance(t, *case, 6e9, 0.3e-9, 10)


def test_tank_resistance_refuses_missing_or_garbled_input():
    t, plus, minus = tank_swing(0.6)
    _, first = truncated_cosine(math.radians(60), phase=math.pi)
    _, second = truncated_cosine(math.radians(60))
    with pytest.raises(ValueError):
        measure.tank_resistance(t, plus, minus, first, first, 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.tank_resistance(t, plus, plus, first, second, 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.tank_resistance(t, plus, minus, first, second[:-1], 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.tank_resistance(t, np.where(t > 1e-9, NAN, plus), minus, first, second, 6e9, 0.3e-9, 10)
    with pytest.raises(ValueError):
        measure.tank_resistance(t, plus, minus, first, second, 6e9, 0.3e-9, 20)
    with pytest.raises(ValueError):
        measure.tank_resistance(t[:0], plus[:0], minus[:0], first[:0], second[:0], 6e9, 0.0, 1)


# DEVICE STRESS

def test_peak_difference_of_opposite_sines():
    t = np.linspace(0, 4e-9, 4801)
    plus = 0.63 + 0.4 * np.sin(2 * np.pi * 6e9 * t)
    minus = 0.63 - 0.4 * np.sin(2 * np.pi * 6e9 * t)
    assert measure.peak_difference(t, plus, minus, 1e-9) == pytest.approx(0.8, rel=1e-4)
    assert measure.peak_difference(t, minus, plus, 1e-9) == pytest.approx(0.8, rel=1e-4)


def test_peak_difference_takes_the_larger_side_in_either_order():
    t = np.linspace(0, 4e-9, 4801)
    drain = 1.26 + 0.5 * np.sin(2 * np.pi * 6e9 * t)
    gate = np.full_like(t, 0.2)
    # Drain above gate by up to 1.56 V, below it by at most 0.56 V
    assert measure.peak_difference(t, drain, gate, 1e-9) == pytest.approx(1.56, rel=1e-4)
    assert measure.peak_difference(t, gate, drain, 1e-9) == pytest.approx(1.56, rel=1e-4)


def test_peak_difference_ignores_samples_before_the_window():
    t = np.linspace(0, 4e-9, 4001)
    first = np.where(t < 1e-9, 3.0, 1.0)
    second = np.zeros_like(t)
    assert measure.peak_difference(t, first, second, 1e-9) == pytest.approx(1.0)
    assert measure.peak_difference(t, first, second, 0.0) == pytest.approx(3.0)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_peak_difference_refuses_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.peak_difference(t, v, v, 0.0)


def test_peak_difference_refuses_mismatched_inputs_or_window():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        measure.peak_difference(t, np.ones_like(t), np.ones(400), 0.0)
    with pytest.raises(ValueError):
        measure.peak_difference(t, np.ones_like(t), np.zeros_like(t), 4e-9)
    with pytest.raises(ValueError):
        measure.peak_difference(t, np.ones_like(t), np.zeros_like(t), NAN)


def test_largest_peak_difference_picks_the_worst_pair_in_either_order():
    t = np.linspace(0, 4e-9, 4801)
    wave = np.sin(2 * np.pi * 6e9 * t)
    low = (0.63 + 0.2 * wave, 0.63 - 0.2 * wave)
    high = (1.12 + 0.35 * wave, 0.63 - 0.35 * wave)
    assert measure.largest_peak_difference(t, [low, high], 1e-9) == pytest.approx(1.19, rel=1e-4)
    assert measure.largest_peak_difference(t, [high, low], 1e-9) == pytest.approx(1.19, rel=1e-4)


def test_largest_peak_difference_refuses_no_pairs_or_a_bad_one():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        measure.largest_peak_difference(t, [], 0.0)
    with pytest.raises(ValueError):
        measure.largest_peak_difference(t, [(np.ones_like(t), np.zeros_like(t)), (np.ones(3), np.zeros(3))], 0.0)


def test_least_difference_keeps_the_sign_of_a_margin():
    # Tail at 0.28 V with 30 mV of ripple against a 0.20 V saturation voltage
    t = np.linspace(0, 4e-9, 4801)
    drain = 0.28 + 0.03 * np.sin(2 * np.pi * 12e9 * t)
    saturation = np.full_like(t, 0.20)
    assert measure.least_difference(t, [(drain, saturation)], 1e-9) == pytest.approx(0.05, rel=1e-4)
    assert measure.least_difference(t, [(saturation, drain)], 1e-9) == pytest.approx(-0.11, rel=1e-4)


def test_least_difference_picks_the_worst_pair_in_either_order():
    t = np.linspace(0, 4e-9, 4801)
    wave = np.sin(2 * np.pi * 6e9 * t)
    source = np.full_like(t, 0.28)
    narrow, wide = (0.9 + 0.5 * wave, source), (0.9 - 0.6 * wave, source)
    assert measure.least_difference(t, [narrow, wide], 1e-9) == pytest.approx(0.02, abs=1e-5)
    assert measure.least_difference(t, [wide, narrow], 1e-9) == pytest.approx(0.02, abs=1e-5)


def test_least_difference_ignores_samples_before_the_window():
    t = np.linspace(0, 4e-9, 4001)
    first = np.where(t < 1e-9, -3.0, 1.0)
    second = np.zeros_like(t)
    assert measure.least_difference(t, [(first, second)], 1e-9) == pytest.approx(1.0)
    assert measure.least_difference(t, [(first, second)], 0.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("t, v", BAD_TRACES)
def test_least_difference_refuses_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.least_difference(t, [(v, v)], 0.0)


def test_least_difference_refuses_no_pairs_or_a_bad_one():
    t = np.linspace(0, 4e-9, 401)
    good = (np.ones_like(t), np.zeros_like(t))
    with pytest.raises(ValueError):
        measure.least_difference(t, [], 0.0)
    with pytest.raises(ValueError):
        measure.least_difference(t, [good, (np.ones(3), np.zeros(3))], 0.0)
    with pytest.raises(ValueError):
        measure.least_difference(t, [good], 4e-9)
    with pytest.raises(ValueError):
        measure.least_difference(t, [good], NAN)


# TUNING BENCH STRESS FIGURES

def stress_table(swap=False, angles=(120, 150), swing=1.0):
    """Stress-run columns as the stress run writes them, with known peaks; swap exchanges the two sides, and swing
    scales every voltage swing."""
    frequency = 6e9
    t = np.arange(21 * 200 + 1) / (frequency * 200)
    wave = swing * np.sin(2 * np.pi * frequency * t)
    sides = {
        "plus": {"tank": 1.26 + 0.40 * wave, "gate": 0.6 - 0.32 * wave, "switch": 0.63 + 0.20 * wave},
        "minus": {"tank": 1.26 - 0.30 * wave, "gate": 0.6 + 0.24 * wave, "switch": 0.63 - 0.25 * wave},
    }
    sides["plus"]["tank"] = np.where(t < 0.2e-9, 3.0, sides["plus"]["tank"])  # kick, before the window
    _, first = truncated_cosine(math.radians(angles[0]) / 2, cycles=21, phase=math.pi / 2)
    _, second = truncated_cosine(math.radians(angles[1]) / 2, cycles=21, phase=-math.pi / 2)
    plus, minus = ("minus", "plus") if swap else ("plus", "minus")
    table = {
        "time": t,
        "v(tankp)": sides[plus]["tank"], "v(tankn)": sides[minus]["tank"],
        "v(xvco.xcore.gp)": sides[plus]["gate"], "v(xvco.xcore.gn)": sides[minus]["gate"],
        "v(xvco.vcs)": np.full_like(t, 0.3),
        "v(b3)": np.zeros_like(t),
        "v(xvco.xbank.sp3)": sides[plus]["switch"], "v(xvco.xbank.sn3)": sides[minus]["switch"],
        tuning.drain_current("xm1"): second if swap else first,
        tuning.drain_current("xm2"): first if swap else second,
        tuning.saturation_voltage("xmt"): 0.22 + 0.01 * np.sin(2 * np.pi * frequency * t),
    }
    # Bits 0 to 2 are open only at low codes, bit 1 with the widest switch swing
    for k, amplitude in enumerate((0.10, 0.30, 0.15)):
        table[f"v(b{k})"] = np.zeros_like(t)
        table[f"v(xvco.xbank.sp{k})"] = 0.63 + amplitude * wave
        table[f"v(xvco.xbank.sn{k})"] = 0.63 - amplitude * wave
    for k, amplitude in enumerate((0.20, 0.25, 0.35, 0.30), start=1):
        table[f"v(xvco.xcore.vg{k})"] = 1.12 + amplitude * wave
        table[f"v(xvco.xcore.vs{k})"] = 0.63 - amplitude * wave
    return table


@pytest.mark.parametrize("swap", [False, True])
def test_stress_peaks_take_the_worst_device_of_each_type(swap):
    peaks = tuning.peaks(stress_table(swap))
    assert peaks["peak_pair_dg_v"] == pytest.approx(1.38, rel=1e-3)
    assert peaks["peak_pair_ds_v"] == pytest.approx(1.36, rel=1e-3)
    assert peaks["peak_pair_gs_v"] == pytest.approx(0.62, rel=1e-3)
    assert peaks["peak_varactor_v"] == pytest.approx(1.19, rel=1e-3)
    assert peaks["peak_bank_dg_v"] == pytest.approx(0.88, rel=1e-3)
    assert peaks["peak_bank_ds_v"] == pytest.approx(0.45, rel=1e-3)


def test_stress_bench_counts_only_the_open_bank_bits():
    assert tuning.SETTLE_CODE == 7 and tuning.open_bits(7) == [3]
    assert tuning.open_bits(0) == [0, 1, 2, 3] and tuning.open_bits(15) == []


@pytest.mark.parametrize("swap", [False, True])
def test_class_c_figures_take_the_wider_pulse_in_either_order(swap):
    figures = tuning.class_c_figures(stress_table(swap))
    assert figures["conduction_deg"] == pytest.approx(threshold_angle(math.radians(150) / 2, 0.05), abs=0.5)
    assert figures["amplitude_se_v"] == pytest.approx(0.30 if swap else 0.40, rel=1e-3)


def test_class_c_figures_of_matched_pulses():
    figures = tuning.class_c_figures(stress_table(angles=(120, 120)))
    assert figures["conduction_deg"] == pytest.approx(threshold_angle(math.radians(60), 0.05), abs=0.5)
    assert figures["tank_efficiency_pct"] == pytest.approx(100 * pulse_efficiency(math.radians(60)), rel=3e-3)


@pytest.mark.parametrize("name", ["v(xvco.xbank.sp3)", "v(xvco.xcore.vs4)", "v(xvco.vcs)"])
def test_stress_peaks_fail_on_a_missing_node(name):
    table = stress_table()
    del table[name]
    with pytest.raises(spice.SimulationError):
        tuning.peaks(table)


def test_class_c_figures_fail_on_a_missing_current():
    table = stress_table()
    del table[tuning.drain_current("xm2")]
    with pytest.raises(spice.SimulationError):
        tuning.class_c_figures(table)


@pytest.mark.parametrize("swap", [False, True])
def test_class_c_figures_read_the_tank_resistance_in_either_order(swap):
    def fundamental(degrees):
        half_angle = math.radians(degrees) / 2
        return 4e-3 * (half_angle - math.sin(half_angle) * math.cos(half_angle)) / (
            math.pi * (1 - math.cos(half_angle)))

    # 0.70 V across the tank against the mean fundamental of the two devices' pulses
    figures = tuning.class_c_figures(stress_table(swap))
    assert figures["tank_rp_ohm"] == pytest.approx(0.70 / (0.5 * (fundamental(120) + fundamental(150))), rel=3e-3)
    assert figures["eta"] == pytest.approx(figures["tank_efficiency_pct"] / 100)


@pytest.mark.parametrize("swap", [False, True])
def test_headroom_of_the_tail_and_the_pair(swap):
    figures = tuning.headroom(stress_table(swap))
    # Tail at 0.30 V against 0.22 to 0.23 V, and the wider tank side 0.40 V below 1.26 V
    assert figures["tail_margin_v"] == pytest.approx(0.07, abs=1e-5)
    assert figures["pair_vds_min_v"] == pytest.approx(0.56, rel=1e-4)


@pytest.mark.parametrize("name", [tuning.saturation_voltage("xmt"), "v(xvco.vcs)", "v(tankn)"])
def test_headroom_fails_on_a_missing_column(name):
    table = stress_table()
    del table[name]
    with pytest.raises(spice.SimulationError):
        tuning.headroom(table)


def test_stress_peaks_count_the_open_bits_of_their_own_code():
    table = stress_table()
    assert tuning.peaks(table, 7)["peak_bank_dg_v"] == pytest.approx(0.88, rel=1e-3)
    assert tuning.peaks(table, 0)["peak_bank_dg_v"] == pytest.approx(0.93, rel=1e-3)
    assert tuning.peaks(table, 0)["peak_bank_ds_v"] == pytest.approx(0.60, rel=1e-3)
    assert "peak_bank_dg_v" not in tuning.peaks(table, 15) and "peak_bank_ds_v" not in tuning.peaks(table, 15)


def fake_stress(monkeypatch, swings):
    """tuning.stress on stand-in runs whose swings scale as given, one a stress run; returns its result and deck."""
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(spice, "read_table",
                        lambda path: stress_table(swing=swings[int(Path(path).stem.split("_")[1])]))
    state = {"frequency": 6e9, "kick": 12e-3, "ic": {"xvco.vcs": 0.3}}
    rows, figures = tuning.stress("", "", set(), "unused", state, 0.6)
    return rows, figures, decks[0]


def test_stress_deck_sets_each_code_and_vctrl_before_its_run(monkeypatch):
    rows, figures, deck = fake_stress(monkeypatch, [1.0] * 7)
    runs = tuning.stress_runs(0.6)
    assert runs == [(7, 0.6), (7, 0.3), (7, 0.9), (0, 0.3), (0, 0.9), (15, 0.3), (15, 0.9)]

    # The sources as each run finds them
    sources, seen = {}, []
    for line in deck.splitlines():
        if line.startswith("alter "):
            name, value = line.split()[1], float(line.split("=")[1])
            sources[name] = value
        elif line.startswith("tran "):
            code = sum(1 << k for k in range(4) if sources[f"vb{k}"] == pytest.approx(1.2))
            seen.append((code, sources["vtune"]))
    assert seen == runs
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "v(xvco.xbank.sp0)" in saved and "v(b2)" in saved and tuning.saturation_voltage("xmt") in saved

    # Only the settle code's runs give rows
    assert [row[:2] for row in rows] == runs[:3]


@pytest.mark.parametrize("worst", [0, 2, 4, 5])
def test_stress_takes_the_worst_run_over_every_code_and_end(monkeypatch, worst):
    # Each run's largest peak is the pair's drain-gate voltage, 0.66 + 0.72 * swing
    swings = [1.0, 1.05, 1.1, 1.02, 1.04, 1.03, 1.01]
    swings[worst] = 1.2
    rows, figures, _ = fake_stress(monkeypatch, swings)
    runs = tuning.stress_runs(0.6)
    assert figures["peak_device_v"] == pytest.approx(0.66 + 0.72 * 1.2, rel=1e-3)
    assert (figures["peak_device_code"], figures["peak_device_vctrl_v"]) == runs[worst]
    assert figures["device_margin_v"] == pytest.approx(1.65 - figures["peak_device_v"])
    assert figures["peak_device_settle_v"] == pytest.approx(0.66 + 0.72 * swings[0], rel=1e-3)
    assert figures["peak_device_ends_v"] == pytest.approx(0.66 + 0.72 * max(swings[1:3]), rel=1e-3)
    assert figures["peak_pair_dg_v"] == pytest.approx(figures["peak_device_settle_v"])
