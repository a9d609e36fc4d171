import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import charge_pump  # noqa: E402
import spur as spur_bench  # noqa: E402
from krivo import spice, spur  # noqa: E402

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


def uneven_grid(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))


def pulse_train(centres, half_width, height, base_step, stop):
    """Triangular pulses given only at their corners, on a coarse grid between them."""
    corners = np.concatenate([[c - half_width, c, c + half_width] for c in centres])
    t = np.unique(np.concatenate((corners, np.arange(0, stop, base_step), [stop])))
    v = sum(height * np.clip(1 - np.abs(t - c) / half_width, 0, None) for c in centres)
    return t, v


def test_tone_on_an_uneven_grid():
    t = uneven_grid(20e-9, 3000)
    v = 0.6 + 1e5 * t + 2e-3 * np.sin(2 * np.pi * FREF * t + 0.3) + 5e-3 * np.cos(2 * np.pi * 2 * FREF * t)
    assert spur.tone(t, v, FREF, 5e-9, 2) == pytest.approx(2e-3, rel=1e-3)
    assert spur.tone(t, v, 2 * FREF, 5e-9, 4) == pytest.approx(5e-3, rel=1e-3)


def test_tone_of_narrow_pulses_between_sparse_points():
    # Pulses of 3 ps half width, centred half a cycle from the window start, on a 20 ps grid with their
    # corners added: a triangle of half width w and height H has the fundamental 2 H w f sinc(f w)^2.
    period = 1 / FREF
    centres = 5e-9 + (np.arange(-2, 6) + 0.5) * period
    t, v = pulse_train(centres, 3e-12, 0.1, 20e-12, 30e-9)
    expected = 2 * 0.1 * 3e-12 * FREF * np.sinc(FREF * 3e-12) ** 2
    assert expected == pytest.approx(1.2e-4, rel=1e-3)
    assert spur.tone(t, v, FREF, 5e-9, 2) == pytest.approx(expected, rel=1e-6)
    assert spur.tone(t, v + 0.6 - 2e5 * t, FREF, 5e-9, 2) == pytest.approx(expected, rel=1e-6)
    wider_t, wider_v = pulse_train(centres, 6e-12, 0.1, 20e-12, 30e-9)
    assert spur.tone(wider_t, wider_v, FREF, 5e-9, 2) == pytest.approx(2 * expected, rel=1e-3)


def test_tone_of_a_triangle_wave_given_at_its_corners():
    period = 1 / FREF
    t = np.unique(np.concatenate((np.arange(0, 20e-9 + 1e-15, period / 2), uneven_grid(20e-9, 37))))
    phase = (t * FREF) % 1
    v = 0.1 * (4 * np.abs(phase - 0.5) - 1)
    assert spur.tone(t, v, FREF, 5e-9, 2) == pytest.approx(8 * 0.1 / np.pi ** 2, rel=1e-9)


# CHARGE

def test_charge_of_known_pulses_on_an_uneven_grid():
    # 400 uA up, then 420 uA down, each 400 ps wide at half height with 20 ps edges
    t = np.array([0, 1e-9, 1.02e-9, 1.4e-9, 1.42e-9, 2e-9, 2.02e-9, 2.4e-9, 2.42e-9, 5e-9])
    i = np.array([0, 0, 400e-6, 400e-6, 0, 0, -420e-6, -420e-6, 0, 0])
    up = 400e-6 * 400e-12
    down = 420e-6 * 400e-12
    assert spur.charge(t, i, 0, 5e-9) == pytest.approx(up - down, rel=1e-9)
    assert spur.charge(t, i, 0.5e-9, 1.9e-9) == pytest.approx(up, rel=1e-9)
    assert spur.charge(t, -i, 0.5e-9, 1.9e-9) == pytest.approx(-up, rel=1e-9)
    # a window that ends halfway up the first edge
    assert spur.charge(t, i, 0, 1.01e-9) == pytest.approx(0.5 * 200e-6 * 10e-12, rel=1e-9)


def test_charge_refuses_a_bad_window_or_record():
    t = np.linspace(0, 5e-9, 11)
    i = np.ones_like(t)
    for start, stop in ((-1e-9, 2e-9), (1e-9, 6e-9), (2e-9, 1e-9), (1e-9, float("nan"))):
        with pytest.raises(ValueError):
            spur.charge(t, i, start, stop)
    with pytest.raises(ValueError):
        spur.charge(t[::-1], i, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        spur.charge(t, i[:-1], 1e-9, 2e-9)
    with pytest.raises(ValueError):
        spur.charge(t, np.where(t > 2e-9, np.nan, i), 1e-9, 3e-9)


# FINE POINTS

def test_nearest_points_in_either_order():
    grid = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
    assert spur.nearest(grid, 0.64, 5) == pytest.approx([0.4, 0.5, 0.6, 0.7, 0.8])
    assert spur.nearest(grid, 0.66, 5) == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9])
    assert spur.nearest(grid[::-1], 0.64, 5) == pytest.approx([0.4, 0.5, 0.6, 0.7, 0.8])
    assert spur.nearest(grid, 0.2, 3) == pytest.approx([0.3, 0.4, 0.5])
    assert spur.nearest(grid, 0.66, 2) == pytest.approx([0.6, 0.7])


def test_nearest_refuses_bad_input():
    grid = (0.3, 0.4, 0.5)
    for at, count in ((0.4, 4), (0.4, 0), (float("nan"), 2), (0.4, 1.5)):
        with pytest.raises(ValueError):
            spur.nearest(grid, at, count)
    with pytest.raises(ValueError):
        spur.nearest((0.3, float("nan")), 0.4, 1)


# BAND WINDOW

def band(codes, top=6.46e9, step=55e6):
    return {code: top - step * code for code in codes}


def test_code_window_around_the_expected_crossing():
    codes = range(16)
    # 6.033 GHz at code 7 and 50 MHz a code put 6 GHz between codes 7 and 8
    assert spur.code_window(6.033e9, 7, 6e9, 50e6, 4, codes) == [6, 7, 8, 9]
    assert spur.code_window(5.851e9, 7, 6e9, 50e6, 4, codes) == [3, 4, 5, 6]
    assert spur.code_window(6.234e9, 7, 6e9, 50e6, 4, codes) == [10, 11, 12, 13]
    assert spur.code_window(7.5e9, 7, 6e9, 50e6, 4, codes) == [12, 13, 14, 15]
    assert spur.code_window(4.5e9, 7, 6e9, 50e6, 4, reversed(codes)) == [0, 1, 2, 3]


def test_code_window_refuses_bad_input():
    for step, count, codes in ((0, 4, range(16)), (50e6, 17, range(16)), (50e6, 4, [0, 1, 3, 4, 5])):
        with pytest.raises(ValueError):
            spur.code_window(6e9, 7, 6e9, step, count, codes)
    with pytest.raises(ValueError):
        spur.code_window(float("nan"), 7, 6e9, 50e6, 4, range(16))


def test_band_choice_inside_a_bracketing_window():
    # 55 MHz a code down from 6.46 GHz puts code 8 at 6.02 GHz and code 9 at 5.965 GHz
    full = band(range(16))
    nearest = min(full, key=lambda code: abs(full[code] - 6e9))
    assert spur.band_choice(band([6, 7, 8, 9]), 6e9, range(16)) == nearest == 8
    assert spur.band_choice(band([7, 8]), 6.06e9, range(16)) == 7
    assert spur.band_choice(band([7, 8]), 6.03e9, range(16)) == 8
    assert spur.band_choice(band([8, 7]), 6.06e9, range(16)) == 7


def test_band_choice_declines_when_the_window_may_miss():
    codes = range(16)
    assert spur.band_choice(band([2, 3, 4, 5]), 6e9, codes) is None         # every code above 6 GHz
    assert spur.band_choice(band([9, 10, 11]), 6e9, codes) is None          # every code below
    assert spur.band_choice(band([6, 7, 9, 10]), 6e9, codes) is None        # a gap
    rising = band([6, 7, 8, 9])
    rising[9] = rising[7] + 1e6
    assert spur.band_choice(rising, 6e9, codes) is None
    assert spur.band_choice({}, 6e9, codes) is None
    # beyond the first or last code of all, the end code is the nearest
    assert spur.band_choice(band([0, 1, 2]), 6.6e9, codes) == 0
    assert spur.band_choice(band([13, 14, 15]), 5e9, codes) == 15
    with pytest.raises(ValueError):
        spur.band_choice({7: 6.1e9, 8: float("nan")}, 6e9, codes)


def grow(start, window, full, codes=range(16)):
    """The bench's band search on a table of every code's frequency; returns the swept codes."""
    swept = {code: full[code] for code in start}
    swept.update({code: full[code] for code in window})
    while (code := spur.band_step(swept, 6e9, codes)) is not None:
        assert code not in swept
        swept[code] = full[code]
    return swept


def test_band_step_grows_the_window_to_the_nearest_code():
    # 55 MHz a code down from 6.46 GHz: the nearest code is 8, at 6.02 GHz
    full = band(range(16))
    assert spur.band_choice(grow([7], [5, 6], full), 6e9, range(16)) == 8
    assert sorted(grow([7], [5, 6], full)) == [5, 6, 7, 8, 9]
    assert spur.band_choice(grow([], [10, 11], full), 6e9, range(16)) == 8
    assert sorted(grow([12], [13], full)) == [8, 9, 10, 11, 12, 13]
    # a bracketing window needs no more codes
    assert spur.band_step(band([7, 8, 9]), 6e9, range(16)) is None
    assert spur.band_step(band([9, 8, 7]), 6e9, range(16)) is None


def test_band_step_direction_in_both_orders():
    assert spur.band_step(band([3, 4]), 6e9, range(16)) == 5          # both above 6 GHz
    assert spur.band_step(band([4, 3]), 6e9, range(16)) == 5
    assert spur.band_step(band([10, 11]), 6e9, range(16)) == 9        # both below
    assert spur.band_step(band([11, 10]), 6e9, range(16)) == 9
    # beyond the first or last code of all the end code is chosen
    assert spur.band_step(band([0, 1]), 6.6e9, range(16)) is None
    assert spur.band_step(band([14, 15]), 5e9, range(16)) is None


def test_band_step_refuses_gaps_rising_or_missing_bands():
    with pytest.raises(ValueError):
        spur.band_step(band([6, 8]), 6.2e9, range(16))
    rising = band([10, 11])
    rising[11] = rising[10] + 1e6
    with pytest.raises(ValueError):
        spur.band_step(rising, 6e9, range(16))
    with pytest.raises(ValueError):
        spur.band_step({}, 6e9, range(16))
    with pytest.raises(ValueError):
        spur.band_step({10: 5.9e9, 11: float("nan")}, 6e9, range(16))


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


def test_second_phase_goes_to_the_line_zero_or_a_spread_below():
    # 9 fC a cycle short at 0 ps with 270 uA puts the zero at +33.3 ps
    assert spur.second_phase(0.0, -9e-15, 270e-6, 10e-12) == pytest.approx(33.33e-12, rel=1e-3)
    assert spur.second_phase(0.0, 9e-15, 270e-6, 10e-12) == pytest.approx(-33.33e-12, rel=1e-3)
    assert spur.second_phase(5e-12, 9e-15, 270e-6, 10e-12) == pytest.approx(-28.33e-12, rel=1e-3)
    for charge in (1.2e-15, -1.2e-15, 0.0):
        assert spur.second_phase(0.0, charge, 270e-6, 10e-12) == pytest.approx(-10e-12, rel=1e-9)


def test_second_phase_refuses_bad_input():
    for gain, spread in ((0.0, 10e-12), (-270e-6, 10e-12), (270e-6, 0.0), (float("nan"), 10e-12)):
        with pytest.raises(ValueError):
            spur.second_phase(0.0, 1e-15, gain, spread)
    with pytest.raises(ValueError):
        spur.second_phase(0.0, float("nan"), 270e-6, 10e-12)


def run_search(offset, gain, bend=0.0, bound=5, tolerance=0.2e-15, guess=270e-6, spread=10e-12):
    """The lock search on a charge curve with a zero at offset, in the bench's own order."""
    def run(error, index):
        return {"error": error, "charge": gain * (error - offset) + bend * (error - offset) ** 2}

    first = run(0.0, 0)
    runs = [first, run(spur.second_phase(0.0, first["charge"], guess, spread), 1)]
    return spur.refine(runs, run, tolerance, bound)


# A bend of 1.5e5 changes the gain by a tenth over 90 ps, as the mismatch samples' runs do.
@pytest.mark.parametrize("bend", [-1.5e5, 1.5e5])
@pytest.mark.parametrize("offset", [-56e-12, -28e-12, -4.4e-12, 0.0, 2e-12, 35e-12, 70e-12])
def test_search_finds_the_offset_within_the_bound(offset, bend):
    for gain in (230e-6, 300e-6):
        runs = run_search(offset, gain, bend=bend)
        lock = min(runs, key=lambda run: abs(run["charge"]))
        assert abs(lock["charge"]) <= 0.2e-15
        assert lock["error"] == pytest.approx(offset, abs=1e-12)
        assert len(runs) <= 3


def test_search_at_the_corners_offsets():
    # tt and ff lie between the first two runs; at ss the first run is already at the zero
    for offset in (-4.4e-12, -2.3e-12):
        runs = run_search(offset, 276e-6, bend=1.5e5)
        assert [run["error"] for run in runs[:2]] == [0.0, -10e-12]
        assert len(runs) == 3
    assert len(run_search(0.0, 252e-6)) == 2


def test_near_spread_reaches_a_nominal_lock_in_two_runs():
    # tt: the guessed line puts the zero 5.07 ps early, beyond the spread, so the second run is the lock
    runs = run_search(-5.07e-12, 543e-6, bend=1.5e5, guess=550e-6, spread=spur_bench.NEAR_SPREAD)
    assert len(runs) == 2
    assert runs[1]["error"] == pytest.approx(-5.07e-12, abs=0.1e-12)
    # ss: the first run is the lock, and the second goes the spread early for the detector's gain
    runs = run_search(0.0, 543e-6, guess=550e-6, spread=spur_bench.NEAR_SPREAD)
    assert [run["error"] for run in runs] == pytest.approx([0.0, -5e-12])
    # ff: 1.2 ps early takes a third run, as with the wider spread
    assert len(run_search(-1.2e-12, 543e-6, guess=550e-6, spread=spur_bench.NEAR_SPREAD)) == 3


def test_search_stops_at_its_bound():
    # a gain that rises by half beyond 20 ps takes a fourth run
    def run(error, index):
        excess = max(error - 20e-12, 0.0)
        return {"error": error, "charge": 270e-6 * (error - 70e-12) + 135e-6 * excess}

    first = run(0.0, 0)
    runs = [first, run(spur.second_phase(0.0, first["charge"], 270e-6, 10e-12), 1)]
    assert len(spur.refine(runs, run, 0.2e-15, 5)) == 4
    with pytest.raises(ValueError):
        spur.refine(runs, run, 0.2e-15, 3)
    with pytest.raises(ValueError):
        spur.refine([{"error": 0.0, "charge": 1e-15}], run, 0.2e-15, 5)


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


# FINE POINTS ON THE FOUND BAND

def curve_frequency(v, lock=0.61, kvco=400e6, bend=200e6):
    return 6e9 + kvco * (v - lock) + bend * (v - lock) ** 2


def fake_sweep(frequency, reading=1.0, calls=None):
    """tuning.sweep on a known curve, read low by the factor reading; calls collects each deck's points."""
    def sweep(header, netlist, defined, folder, code, points, steps, f_guess, state, tag=""):
        if calls is not None:
            calls.append(list(points))
        return [(code, v, frequency(v) * reading, steps, 0.27) for v in points]
    return sweep


def fine(monkeypatch, frequency, f_mid, reading=1.0, scale=1.0, calls=None):
    monkeypatch.setattr(spur_bench.tuning, "sweep", fake_sweep(frequency, reading, calls))
    return spur_bench.fine_points("", "", set(), Path("."), 6, f_mid, {}, 0.6, (), 50, scale)


def test_fine_points_give_the_lock_and_slope_of_a_known_curve(monkeypatch):
    rows, lock, kvco = fine(monkeypatch, curve_frequency, 5.996e9)
    assert sorted(row[1] for row in rows) == pytest.approx([0.4, 0.5, 0.6, 0.7, 0.8])
    # a straight line between the 0.1 V points, so the bend moves the lock by about 0.4 mV
    assert lock == pytest.approx(0.61, abs=1e-3)
    assert kvco == pytest.approx(400e6 + 2 * 200e6 * (lock - 0.61), rel=1e-9)
    rows, lock, kvco = fine(monkeypatch, lambda v: curve_frequency(v, kvco=800e6), 5.996e9)
    assert kvco == pytest.approx(800e6, rel=2e-3)


def test_fine_points_undo_the_coarse_reading(monkeypatch):
    low = 1 / (1 + spur_bench.COARSE_LOW)
    rows, lock, kvco = fine(monkeypatch, curve_frequency, 5.996e9, reading=low, scale=1 + spur_bench.COARSE_LOW)
    assert lock == pytest.approx(0.61, abs=1e-3)
    assert kvco == pytest.approx(400e6, rel=2e-3)
    assert rows[0][2] == pytest.approx(curve_frequency(rows[0][1]) * low, rel=1e-12)
    # left uncorrected, the low reading moves the lock by about 20 mV
    rows, lock, kvco = fine(monkeypatch, curve_frequency, 5.996e9, reading=low)
    assert lock == pytest.approx(0.61 + 6e9 * spur_bench.COARSE_LOW / 400e6, abs=2e-3)


def test_fine_points_complete_a_misplaced_set(monkeypatch):
    # a middle frequency 100 MHz high puts the first points below 6 GHz, 0.3 to 0.7 V
    calls = []
    rows, lock, kvco = fine(monkeypatch, lambda v: curve_frequency(v, lock=0.74), 6.1e9, calls=calls)
    assert calls == [pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7]), pytest.approx([0.8, 0.9])]
    straight = float(np.interp(6e9, [curve_frequency(0.7, lock=0.74), curve_frequency(0.8, lock=0.74)], [0.7, 0.8]))
    assert lock == pytest.approx(straight, abs=1e-9)
    assert lock == pytest.approx(0.74, abs=2e-3)
    assert kvco == pytest.approx(400e6, rel=2e-3)


def test_fine_points_fail_when_the_band_misses_or_falls(monkeypatch):
    with pytest.raises(spice.SimulationError):
        fine(monkeypatch, lambda v: curve_frequency(v) - 300e6, 5.7e9)
    with pytest.raises(spice.SimulationError):
        fine(monkeypatch, lambda v: curve_frequency(v) + 300e6, 6.3e9)
    with pytest.raises(spice.SimulationError):
        fine(monkeypatch, lambda v: 6e9 - 400e6 * (v - 0.61), 6.004e9)
    with pytest.raises((ValueError, spice.SimulationError)):
        fine(monkeypatch, lambda v: float("nan"), 6e9)
