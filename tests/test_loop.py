import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
from krivo import spice  # noqa: E402

NETLIST = """* cells
.subckt pfd ref fb up dn vdd vss
x1 up ref vdd vss inv
.ends pfd
.subckt pfd_wide a b
r1 a b 1k
.ends
.subckt bias en vmid vdd vss
r1 vdd vmid 10k
.ends bias
"""


def test_strip_subcircuit_removes_only_that_block():
    text = loop.strip_subcircuit(NETLIST, "pfd")
    assert ".subckt pfd " not in text and "x1 up ref" not in text
    assert ".subckt pfd_wide a b" in text and ".subckt bias" in text


def test_strip_subcircuit_refuses_a_missing_block():
    with pytest.raises(spice.SimulationError):
        loop.strip_subcircuit(NETLIST, "charge_pump")


def test_phase_record_sign_and_count():
    ref = np.arange(10) * 5e-9 + 1e-9
    lag = ref + np.linspace(100e-12, 10e-12, 10)
    times, errors = loop.phase_record({"ref": ref, "fb": lag})
    assert len(errors) == 10 and errors[0] == pytest.approx(100e-12) and errors[-1] == pytest.approx(10e-12)
    _, errors = loop.phase_record({"ref": lag, "fb": ref})
    assert errors[0] == pytest.approx(-100e-12)


# MODEL AGREEMENT

def step_record(excursion, final, cycles=64, decay=0.8):
    return final + excursion * decay ** np.arange(cycles)


def test_model_error_known_answer():
    transistor = step_record(100e-12, -20e-12)
    model = transistor.copy()
    model[3] += 10e-12
    assert loop.model_error(transistor, model) == pytest.approx(10.0, rel=1e-4)


def test_model_error_removes_each_final_value():
    transistor = step_record(100e-12, -20e-12)
    model = step_record(100e-12, 35e-12)
    assert loop.model_error(transistor, model) == pytest.approx(0.0, abs=1e-9)


def test_model_error_takes_the_transistor_excursion_in_both_orders():
    transistor = step_record(100e-12, 0.0)
    model = step_record(50e-12, 0.0)
    assert loop.model_error(transistor, model) == pytest.approx(50.0)
    assert loop.model_error(model, transistor) == pytest.approx(100.0)


def test_model_error_looks_only_at_the_first_cycles():
    transistor = step_record(100e-12, 0.0)
    model = transistor.copy()
    model[45] += 30e-12
    assert loop.model_error(transistor, model) == pytest.approx(0.0, abs=1e-9)
    assert loop.model_error(transistor, model, cycles=50) == pytest.approx(30.0, rel=1e-4)


@pytest.mark.parametrize("model", [step_record(100e-12, 0.0, cycles=30), np.full(64, np.nan), [[1e-12] * 64]])
def test_model_error_refuses_a_short_or_garbled_record(model):
    with pytest.raises(ValueError):
        loop.model_error(step_record(100e-12, 0.0), model)


def test_model_error_refuses_a_flat_transistor_record():
    with pytest.raises(ValueError):
        loop.model_error(np.zeros(64), step_record(100e-12, 0.0))


# SHORT TRANSISTOR RUN

def short_run(offset=-10e-12, lag=50e-12, rise=True, extra_fb=False, missing_fb=False):
    """Ten reference edges, feedback lagging its offset in the first half and leading it in the second."""
    period = 1 / loop.F_REF
    ref = 2e-9 + np.arange(10) * period
    shifts = np.where(np.arange(10) < 5, lag, -lag)
    fb = ref + offset + shifts
    if extra_fb:
        fb = np.sort(np.append(fb, ref[3] + period / 2))
    if missing_fb:
        fb = np.delete(fb, 6)
    time = np.linspace(0, ref[-1] + 1.5 * period, 2000)
    turn = ref[5]
    slope = 1e6 if rise else -1e6
    vctrl = 0.6 + slope * np.where(time < turn, time - ref[0], (turn - ref[0]) - (time - turn))
    return ref, fb, time, vctrl, offset


def test_correction_counts_and_signs():
    found = loop.correction(*short_run())
    assert found["count_ok"] == 1 and found["sign_ok"] == 1
    assert found["error_first_ps"] == pytest.approx(50.0) and found["error_second_ps"] == pytest.approx(-50.0)
    assert found["vctrl_first_mv"] == pytest.approx(25.0, rel=0.05)
    assert found["vctrl_second_mv"] == pytest.approx(-25.0, rel=0.05)


def test_correction_flags_a_wrong_sign():
    assert loop.correction(*short_run(rise=False))["sign_ok"] == 0


def test_correction_judges_errors_from_the_offset():
    ref, fb, time, vctrl, _ = short_run(offset=-10e-12, lag=30e-12)
    assert loop.correction(ref, fb, time, vctrl, -10e-12)["sign_ok"] == 1
    assert loop.correction(ref, fb, time, vctrl, 40e-12)["sign_ok"] == 0


def test_correction_flags_an_extra_feedback_edge():
    found = loop.correction(*short_run(extra_fb=True))
    assert found["count_ok"] == 0 and found["fb_edges"] == 11


def test_correction_refuses_a_missing_feedback_edge():
    with pytest.raises(ValueError):
        loop.correction(*short_run(missing_fb=True))


def test_correction_refuses_a_short_record():
    ref, fb, time, vctrl, offset = short_run()
    inside = time < ref[-1]
    with pytest.raises(ValueError):
        loop.correction(ref, fb, time[inside], vctrl[inside], offset)


# DECK PIECES

def test_reference_source_places_each_rising_edge():
    text = loop.reference_source([1e-9, 6e-9])
    values = [float(x) if "{" not in x else 1.0 for x in text[text.index("(") + 1:text.rindex(")")].split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.0]
    assert rises == pytest.approx([1e-9, 6e-9])


@pytest.mark.parametrize("edges", [[0.0, 5e-9], [1e-9, 2e-9], [6e-9, 1e-9]])
def test_reference_source_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        loop.reference_source(edges)


PASSIVES = {"r_intercept": 200.0, "r_slope": 520e6, "c_area": 1.5e-3, "c_perimeter": 4e-11}


def test_port_devices_known_answer():
    length, side = loop.port_devices(PASSIVES, 200.0 + 520e6 * 38e-6, 1.5e-3 * (20e-6) ** 2 + 4e-11 * 80e-6)
    assert length == pytest.approx(38e-6) and side == pytest.approx(20e-6)


@pytest.mark.parametrize("resistance, capacitance", [(100.0, 1e-12), (5e3, 1e-9)])
def test_port_devices_refuses_a_port_out_of_reach(resistance, capacitance):
    with pytest.raises(ValueError):
        loop.port_devices(PASSIVES, resistance, capacitance)


# PRESET GUESS

def linear_fit(ratio=1.0013):
    from krivo import model
    rows = [(code, v, 6.5e9 - 60e6 * code + 280e6 * (v - 0.6), 200) for code in range(16) for v in (0.3, 0.6, 0.9)]
    rows += [(code, v, (6.5e9 - 60e6 * code + 280e6 * (v - 0.6)) / ratio, 50) for code in range(16) for v in (0.3, 0.6, 0.9)]
    return model.OscillatorFit(rows)


def test_preset_guess_follows_the_soaked_oscillator():
    fit = linear_fit()
    ratio = fit.ratios[50]
    at_mid = fit.frequency(8, 0.6)
    slow = {"frequency": (at_mid - 2e6) / ratio}
    expected = 0.6 + (6e9 * ratio + 2e6 - at_mid) / 280e6
    assert loop.preset_guess(fit, 8, slow, 0.6) == pytest.approx(expected, abs=1e-6)
    fast = {"frequency": (at_mid + 2e6) / ratio}
    assert loop.preset_guess(fit, 8, fast, 0.6) == pytest.approx(expected - 4e6 / 280e6, abs=1e-6)


def test_preset_guess_gives_none_out_of_the_band():
    assert loop.preset_guess(linear_fit(), 0, {"frequency": 5.5e9}, 0.6) is None


# WAVEFORMS

def write_wave(path, times):
    rows = "\n".join(f"{t:.6e} {0.1 * index:.3f}" for index, t in enumerate(times))
    path.write_text("time v(vctrl)\n" + rows + "\n")


def test_read_wave_drops_a_repeated_stamp(tmp_path):
    write_wave(tmp_path / "wave.dat", [0.0, 1e-9, 1e-9, 2e-9])
    wave = loop.read_wave(tmp_path / "wave.dat")
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9] and list(wave["v(vctrl)"]) == pytest.approx([0.0, 0.1, 0.3])


def test_read_wave_refuses_time_going_back(tmp_path):
    write_wave(tmp_path / "wave.dat", [0.0, 2e-9, 1e-9])
    with pytest.raises(spice.SimulationError):
        loop.read_wave(tmp_path / "wave.dat")


def test_read_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.read_wave(tmp_path / "wave.dat")


def step_run(sign, offset=-10e-12, cycles=12, fb_missing=False):
    """A closed-loop record whose feedback lags (sign +1) or leads (-1) by a decaying step beside the offset."""
    period = 5e-9
    ref = 2e-9 + np.arange(cycles + 1) * period
    errors = offset + sign * 100e-12 * np.exp(-np.arange(cycles + 1) / 6)
    fb = ref + errors
    if fb_missing:
        fb = np.delete(fb, 4)
    time = np.linspace(0, ref[-1] + period, 4001)
    vctrl = 0.6 + sign * 0.01 * (1 - np.exp(-time / 20e-9))
    return {"ref": ref, "fb": fb, "time": time, "vctrl": vctrl}, list(errors[:cycles])


@pytest.mark.parametrize("sign", [1, -1])
def test_step_checks_pass_a_right_answer(sign):
    run, errors = step_run(sign)
    found = loop.step_checks(run, errors, -10e-12, sign)
    assert found["count_ok"] == 1 and found["sign_ok"] == 1
    assert found["step_error_ps"] == pytest.approx(sign * 100 * np.mean(np.exp(-np.arange(3) / 6)), rel=1e-9)


def test_step_checks_catch_a_swapped_sign_and_a_missing_edge():
    run, errors = step_run(1)
    assert loop.step_checks(run, errors, -10e-12, -1)["sign_ok"] == 0
    run, errors = step_run(-1)
    assert loop.step_checks(run, errors, -10e-12, 1)["sign_ok"] == 0
    run, errors = step_run(1, fb_missing=True)
    assert loop.step_checks(run, errors, -10e-12, 1)["count_ok"] == 0


def test_step_checks_refuse_a_short_record():
    run, errors = step_run(1)
    with pytest.raises(ValueError):
        loop.step_checks(run, errors[:2], -10e-12, 1)


def test_source_delay_is_the_whole_delay_to_the_first_crossing():
    # A PWL edge starts at its listed time as the open run's pulse starts at t = 0, so an edge placed
    # the open run's first crossing before a target crosses exactly at the target
    text = loop.reference_source([1e-9])
    times = [float(value) for value in text.split("pwl(")[1].rstrip(")\n").split()[0::2]]
    assert times[1] == pytest.approx(1e-9) and times[2] == pytest.approx(1.03e-9)
    open_run = {"ref": np.array([21e-12, 5.021e-9])}
    assert loop.Loop.source_delay(None, open_run) == pytest.approx(21e-12)
