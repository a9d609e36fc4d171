import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from krivo import oscillator, spice  # noqa: E402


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


# SETTLED-STATE SEARCH ON A SYNTHETIC CORE

def fake_transient(drift_rate, tuning_hz_per_v):
    """Stand-in for oscillator.transient: vb ramps at drift_rate(vb) and the tank runs at 6 GHz plus the vb term."""
    def transient(header, netlist, body, folder, name, ic, probes, length, step, alters=(), currents=()):
        t = np.arange(0.0, length, step)
        vb = ic["vb"]
        frequency = 6e9 + tuning_hz_per_v * (vb - 0.75)
        swing = 0.3 * np.sin(2 * np.pi * frequency * t)
        table = {"time": t, "v(tp)": 1.2 + swing / 2, "v(tn)": 1.2 - swing / 2,
                 "v(vb)": vb + drift_rate(vb) * t, "v(vcs)": np.full_like(t, 0.3)}
        return [table]
    return transient


def run_search(monkeypatch, drift_rate, runs=6, tuning_hz_per_v=100e6):
    monkeypatch.setattr(oscillator, "transient", fake_transient(drift_rate, tuning_hz_per_v))
    return oscillator.settle("", "", "", Path("unused"), ("vb", 0.68, 0.78), {"vcs": (0.3, "vcs")},
                             tank=("tp", "tn"), runs=runs, length=10e-9, steps=20)


def test_settle_converges_on_linear_drift(monkeypatch):
    state = run_search(monkeypatch, lambda vb: -1e6 * (vb - 0.75))
    assert state["ic"]["vb"] == pytest.approx(0.75, abs=1e-4)
    assert state["residual_hz"] <= oscillator.SETTLED_HZ
    assert state["runs"] == 3


def test_settle_fails_on_slow_convergence(monkeypatch):
    # A cubic drift has a triple root, where the secant gains only a constant factor each run.
    with pytest.raises(spice.SimulationError, match="settled-state search"):
        run_search(monkeypatch, lambda vb: -4e8 * (vb - 0.75) ** 3, runs=4)


def test_settle_takes_more_runs_when_allowed(monkeypatch):
    state = run_search(monkeypatch, lambda vb: -4e8 * (vb - 0.75) ** 3, runs=30)
    assert 4 < state["runs"] <= 30
    assert state["residual_hz"] <= oscillator.SETTLED_HZ


def test_settle_rejects_flat_drift(monkeypatch):
    with pytest.raises(spice.SimulationError):
        run_search(monkeypatch, lambda vb: 2e5)


def test_residual_frequency_reads_distance_in_hz():
    history = [{"value": 0.70, "drift": 2e6, "frequency": 6.00e9},
               {"value": 0.80, "drift": -2e6, "frequency": 6.02e9}]
    # root at 0.75, 0.05 V from the last run at 200 MHz/V
    assert oscillator.residual_frequency(history) == pytest.approx(10e6)
    assert oscillator.residual_frequency(history[::-1]) == pytest.approx(10e6)


def test_residual_frequency_without_a_line_is_unbounded():
    same = [{"value": 0.7, "drift": 1e6, "frequency": 6e9}] * 2
    assert oscillator.residual_frequency(same) == float("inf")


def linear_run(value):
    return {"value": value, "drift": -4e5 * (value - 0.72), "frequency": 6.0e9 - 20e6 * (value - 0.72)}


def test_settled_frequency_of_a_linear_search():
    frequency, root = oscillator.settled_frequency([linear_run(0.70), linear_run(0.74), linear_run(0.73)])
    assert root == pytest.approx(0.72)
    assert frequency == pytest.approx(6.0e9)
    frequency, root = oscillator.settled_frequency([linear_run(0.73), linear_run(0.70)])
    assert (frequency, root) == (pytest.approx(6.0e9), pytest.approx(0.72))


def test_settled_frequency_of_a_run_without_drift_is_that_run():
    assert oscillator.settled_frequency([linear_run(0.70), linear_run(0.72)]) == (pytest.approx(6.0e9), 0.72)
    assert oscillator.residual_frequency([linear_run(0.70), linear_run(0.72)]) == 0.0


def test_settled_frequency_without_a_line_fails():
    run = {"value": 0.7, "drift": 1e4, "frequency": 6e9}
    with pytest.raises(ValueError):
        oscillator.settled_frequency([run, dict(run)])
    with pytest.raises(ValueError):
        oscillator.settled_frequency([run, dict(run, value=0.71)])
    with pytest.raises(ValueError):
        oscillator.settled_frequency([run])


def test_residual_is_the_distance_to_the_settled_frequency():
    history = [linear_run(0.70), linear_run(0.74)]
    frequency, _ = oscillator.settled_frequency(history)
    assert oscillator.residual_frequency(history) == pytest.approx(abs(history[-1]["frequency"] - frequency))
    assert oscillator.residual_frequency(history) == pytest.approx(0.4e6)


def test_code_frequencies_sets_each_code_and_reads_its_tone(monkeypatch):
    calls = {}

    def fake_transient(header, netlist, body, folder, name, ic, probes, length, step, alters=(), currents=()):
        calls["alters"] = alters
        t = np.arange(0, 3.5e-9, 1e-12)
        tables = []
        for index in range(len(alters)):
            f = 6.0e9 - 60e6 * index
            tables.append({"time": t, "v(tankp)": 0.6 + 0.3 * np.sin(2 * np.pi * f * t),
                           "v(tankn)": 0.6 - 0.3 * np.sin(2 * np.pi * f * t)})
        return tables

    monkeypatch.setattr(oscillator, "transient", fake_transient)
    found = oscillator.code_frequencies("", "", "", ".", "bands", {}, [5, 10], 1.2, 3.5e-9, 1e-12, 1.5e-9)
    assert list(found) == [5, 10]
    assert found[5] == pytest.approx(6.0e9, rel=1e-3)
    assert found[10] == pytest.approx(5.94e9, rel=1e-3)
    assert calls["alters"][0] == ["alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 1.2", "alter vb3 dc = 0"]
    assert calls["alters"][1] == ["alter vb0 dc = 0", "alter vb1 dc = 1.2", "alter vb2 dc = 0", "alter vb3 dc = 1.2"]


def test_settled_along_brings_a_stepped_run_to_zero_drift():
    # The stepped deck's root sits 5 mV higher and 3 MHz up; one run at the band's root reads 0.1 MHz high.
    history = [linear_run(0.70), linear_run(0.74)]
    reading = {"value": 0.72, "drift": -4e5 * (0.72 - 0.725), "frequency": 6.003e9 - 20e6 * (0.72 - 0.725)}
    frequency, correction = oscillator.settled_along(history, reading)
    assert frequency == pytest.approx(6.003e9, abs=1e3)
    assert correction == pytest.approx(-0.1e6, abs=1e3)
    # A run on the other side of the root is corrected the other way.
    reading = {"value": 0.73, "drift": -4e5 * (0.73 - 0.725), "frequency": 6.003e9 - 20e6 * (0.73 - 0.725)}
    frequency, correction = oscillator.settled_along(history, reading)
    assert frequency == pytest.approx(6.003e9, abs=1e3)
    assert correction == pytest.approx(0.1e6, abs=1e3)


def test_settled_along_without_a_line_fails():
    reading = linear_run(0.72)
    with pytest.raises(ValueError):
        oscillator.settled_along([linear_run(0.70)], reading)
    with pytest.raises(ValueError):
        oscillator.settled_along([linear_run(0.70), linear_run(0.70)], reading)
    with pytest.raises(KeyError):
        oscillator.settled_along([linear_run(0.70), linear_run(0.74)], {"value": 0.72})
