import pytest

from krivo import oscillator


def test_secant_leaves_out_a_run_at_another_amplitude():
    # The first run sat at a third of the later runs' amplitude and drifted the other way.
    points = [(0.58, 0.025), (0.64, -0.042), (0.60, -0.026)]
    amplitudes = [0.36, 0.58, 0.57]
    value = oscillator.secant(points, 0.3, 1.0, amplitudes)
    through_later = 0.60 - (-0.026) * (0.60 - 0.64) / (-0.026 + 0.042)
    assert value == pytest.approx(through_later)
    assert oscillator.secant(points, 0.3, 1.0) == pytest.approx(0.60 - (-0.026) * (0.60 - 0.58) / (-0.026 - 0.025))


def test_secant_keeps_false_position_among_matching_runs():
    points = [(0.50, 0.02), (0.70, -0.04), (0.60, -0.01)]
    amplitudes = [0.55, 0.57, 0.56]
    assert oscillator.secant(points, 0.3, 1.0, amplitudes) == pytest.approx(0.60 - (-0.01) * 0.10 / -0.03)


def test_secant_with_no_matching_run_uses_the_one_before():
    points = [(0.60, 0.01), (0.70, -0.03)]
    assert oscillator.secant(points, 0.3, 1.0, [0.2, 0.6]) == pytest.approx(0.625)


def test_secant_refuses_amplitudes_that_do_not_fit_the_points():
    with pytest.raises(ValueError):
        oscillator.secant([(0.6, 0.01), (0.7, -0.03)], 0.3, 1.0, [0.5])
