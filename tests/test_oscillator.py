import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from krivo import oscillator  # noqa: E402


def test_secant_finds_root_of_line():
    points = [(0.70, 2.0e6), (0.90, -2.0e6)]
    assert oscillator.secant(points, 0.0, 1.2) == pytest.approx(0.80)


def test_secant_clips_to_bracket():
    points = [(0.70, 1.0e6), (0.71, 0.999e6)]
    assert oscillator.secant(points, 0.4, 1.1) == 1.1


def test_secant_keeps_the_bracket():
    points = [(0.75, 40e3), (0.85, -5.9e3), (0.837, -5.4e3)]
    value = oscillator.secant(points, 0.45, 1.15)
    assert 0.75 < value < 0.837


def test_secant_keeps_value_on_flat_drift():
    assert oscillator.secant([(0.6, 1.0), (0.7, 1.0)], 0.0, 1.2) == 0.7


def test_secant_converges_on_curved_drift():
    def drift(x):
        return 3e6 * (x - 0.77) + 4e6 * (x - 0.77) ** 2

    points = [(0.70, drift(0.70)), (0.85, drift(0.85))]
    for _ in range(3):
        value = oscillator.secant(points, 0.4, 1.2)
        points.append((value, drift(value)))
    assert points[-1][0] == pytest.approx(0.77, abs=1e-3)


def test_tone_reads_frequency_and_amplitude():
    frequency = 6.0e9
    t = np.arange(20000) / (frequency * 200)
    table = {"time": t,
             "v(p)": 1.2 + 0.3 * np.sin(2 * np.pi * frequency * t),
             "v(n)": 1.2 - 0.3 * np.sin(2 * np.pi * frequency * t)}
    f, amplitude = oscillator.tone(table, "p", "n", 1e-9)
    assert f == pytest.approx(frequency, rel=1e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_drift_is_slope_over_window():
    t = np.linspace(0, 50e-9, 501)
    table = {"time": t, "v(x)": np.where(t < 25e-9, 0.0, 0.8 + 2e6 * (t - 25e-9))}
    assert oscillator.drift(table, "x", 25e-9) == pytest.approx(2e6, rel=1e-6)


def test_initial_conditions_line():
    assert oscillator.initial_conditions({"a.b": 0.5}) == ".ic v(a.b)=0.500000\n"
    assert oscillator.initial_conditions({}) == ""


def test_kick_ends_at_zero():
    line = oscillator.kick("tp", "tn")
    assert line.startswith("ikick tn tp pwl(")
    assert line.rstrip().endswith("50p 0)")


def test_predict_follows_line_through_last_runs():
    points = [(0.70, 1.0), (0.80, -1.0)]
    means = [{"vcs": 0.25}, {"vcs": 0.35}]
    assert oscillator.predict(points, means, 0.75)["vcs"] == pytest.approx(0.30)


def test_predict_keeps_single_run_mean():
    assert oscillator.predict([(0.7, 1.0)], [{"vcs": 0.25}], 0.8) == {"vcs": 0.25}


def test_start_amplitude_reads_first_cycles():
    t = np.linspace(0, 2e-9, 4001)
    envelope = np.where(t < 1e-9, 0.3, 0.2)
    swing = envelope * np.sin(2 * np.pi * 6e9 * t)
    table = {"time": t, "v(p)": 1.2 + swing / 2, "v(n)": 1.2 - swing / 2}
    assert oscillator.start_amplitude(table, ("p", "n")) == pytest.approx(0.15, rel=1e-3)
