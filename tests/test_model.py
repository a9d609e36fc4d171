import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from krivo import model  # noqa: E402

NAN = float("nan")
DENSE = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


def curve(code, vctrl):
    """A band grid like the tuning bench's: 55 MHz steps, 280 MHz/V at 0.6 V, flatter at the ends."""
    return 6.4e9 - code * 55e6 + 280e6 * (vctrl - 0.6) - 150e6 * (vctrl - 0.6) ** 3


def tuning_rows(coarse_error=-0.0013):
    rows = [(code, v, curve(code, v) * (1 + coarse_error), 50) for code in range(16) for v in (0.3, 0.6, 0.9)]
    rows += [(code, v, curve(code, v), 200) for code in (6, 7, 8) for v in DENSE]
    return rows


# OSCILLATOR FIT

def test_spline_passes_through_its_points():
    fit = model.OscillatorFit(tuning_rows())
    for v in DENSE:
        assert fit.frequency(7, v) == pytest.approx(curve(7, v), rel=1e-12)


def test_coarse_rows_brought_to_the_fine_scale():
    fit = model.OscillatorFit(tuning_rows())
    assert fit.ratios[50] == pytest.approx(1 / (1 - 0.0013), rel=1e-9)
    assert fit.frequency(12, 0.6) == pytest.approx(curve(12, 0.6), rel=1e-9)
    assert max(abs(error) for _, _, error in fit.corrections) < 1.0


def test_spline_stays_monotone_between_points():
    rows = [(3, v, f, 200) for v, f in zip(DENSE, (5.90e9, 5.95e9, 5.951e9, 5.952e9, 5.953e9, 6.05e9, 6.10e9))]
    fit = model.OscillatorFit(rows)
    grid = np.linspace(0.3, 0.9, 601)
    values = np.array([fit.frequency(3, v) for v in grid])
    assert np.all(np.diff(values) >= 0)
    assert all(fit.kvco(3, v) >= 0 for v in grid)


def test_falling_band_is_monotone_and_inverts():
    rows = [(0, v, 6.3e9 - 250e6 * v, 200) for v in DENSE]
    fit = model.OscillatorFit(rows)
    assert fit.kvco(0, 0.55) == pytest.approx(-250e6, rel=1e-9)
    assert fit.vctrl_for(0, 6.3e9 - 250e6 * 0.55) == pytest.approx(0.55, abs=1e-9)


def test_slope_and_inverse_of_the_fit():
    fit = model.OscillatorFit(tuning_rows())
    assert fit.kvco(7, 0.6) == pytest.approx(280e6, rel=0.02)
    assert fit.kvco(7, 0.3) < fit.kvco(7, 0.6)
    v = fit.vctrl_for(7, 6.0e9)
    assert fit.frequency(7, v) == pytest.approx(6.0e9, abs=1.0)
    with pytest.raises(ValueError):
        fit.vctrl_for(7, 7.0e9)


def test_segments_reproduce_the_spline():
    fit = model.OscillatorFit(tuning_rows())
    pieces = fit.segments(7)
    assert len(pieces) == 6
    assert pieces[0][0] == pytest.approx(0.3) and pieces[-1][1] == pytest.approx(0.9)
    for v0, v1, a, b, c, d in pieces:
        x = 0.37 * (v1 - v0)
        assert a + b * x + c * x ** 2 + d * x ** 3 == pytest.approx(fit.frequency(7, v0 + x), rel=1e-12)


@pytest.mark.parametrize("y", [[curve(7, v) for v in DENSE], [6.3e9 - 250e6 * v - 90e6 * v ** 2 for v in DENSE]])
def test_pieces_match_the_spline_in_every_interval(y):
    spline = model.Spline(DENSE, y)
    assert len(spline.pieces) == len(DENSE) - 1
    for v0, v1, a, b, c, d in spline.pieces:
        for share in (0.0, 0.25, 0.5, 0.9):
            u = share * (v1 - v0)
            assert a + b * u + c * u ** 2 + d * u ** 3 == pytest.approx(spline.value(v0 + u), rel=1e-9)


def test_spline_goes_on_along_the_end_slopes():
    rising = model.Spline([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
    assert (rising.slopes[0], rising.slopes[-1]) == pytest.approx((0.0, 4.0))
    assert rising.value(-1.0) == pytest.approx(0.0, abs=1e-12) and rising.slope(-1.0) == pytest.approx(0.0, abs=1e-12)
    assert rising.value(3.5) == pytest.approx(10.0) and rising.slope(3.5) == pytest.approx(4.0)
    falling = model.Spline([0.0, 1.0, 2.0], [4.0, 1.0, 0.0])
    assert falling.value(-0.5) == pytest.approx(6.0) and falling.slope(-0.5) == pytest.approx(-4.0)
    assert falling.value(3.0) == pytest.approx(0.0, abs=1e-12) and falling.slope(3.0) == pytest.approx(0.0, abs=1e-12)


def test_spline_inverse_at_the_ends_and_beyond():
    for y in ([curve(7, v) for v in DENSE], [6.3e9 - 250e6 * v for v in DENSE]):
        spline = model.Spline(DENSE, y)
        assert spline.inverse(y[0]) == pytest.approx(0.3, abs=1e-12)
        assert spline.inverse(y[-1]) == pytest.approx(0.9, abs=1e-12)
        for outside in (min(y) - 1e3, max(y) + 1e3, NAN):
            with pytest.raises(ValueError):
                spline.inverse(outside)


def test_residual_bounds_the_error_between_points():
    fit = model.OscillatorFit(tuning_rows())
    truth = max(abs(fit.frequency(7, v) - curve(7, v)) for v in np.linspace(0.3, 0.9, 121))
    assert 0 < fit.residual() < 5e6
    assert truth < fit.residual()


def test_nearest_band():
    fit = model.OscillatorFit(tuning_rows())
    assert fit.nearest_band(0.6) == 7
    assert fit.nearest_band(0.6, 6.0e9 + 110e6) == 5


@pytest.mark.parametrize("rows", [
    [],
    [(7, 0.6, 6e9)],
    [(7, 0.6, NAN, 200), (7, 0.7, 6.03e9, 200)],
    [(7, 0.6, 6e9, 200), (7, 0.7, 5.99e9, 200), (7, 0.8, 6.05e9, 200)],
    [(7, 0.6, 6e9, 200)],
    [(16, 0.6, 6e9, 200), (16, 0.7, 6.03e9, 200)],
    [(7, 0.6, 6e9, 200), (7, 0.6, 6.01e9, 200)],
    [(7, 0.6, 6e9, 200), (7, 0.7, 6.03e9, 200), (8, 0.6, 5.9e9, 50), (8, 0.9, 6.0e9, 50)],
    [(7, 0.6, -6e9, 200), (7, 0.7, 6.03e9, 200)],
])
def test_garbled_tuning_rows_fail(rows):
    with pytest.raises(ValueError):
        model.OscillatorFit(rows)


def test_unknown_band_fails():
    fit = model.OscillatorFit(tuning_rows())
    with pytest.raises(ValueError):
        fit.frequency(16, 0.6)
    with pytest.raises(ValueError):
        fit.kvco(7, NAN)


# LOOP GAIN

def textbook(icp, r1, c1, kvco, divide=30):
    """Crossover and margin of Icp (1 + s R1 C1) Kvco / (s^2 C1 N) with no C2, port or sampling."""
    a = icp * kvco / (c1 * divide)
    tau = r1 * c1
    w = np.sqrt((a ** 2 * tau ** 2 + np.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * tau))


def plain_loop(**changes):
    values = dict(icp=410e-6, r1=7.5e3, c1=32e-12, c2=1e-20, port_r=1.0, port_c=1e-20, kvco=283e6,
                  varactor_tau=0.0, delay=0.0, f_ref=1e15)
    values.update(changes)
    return model.Loop(**values)


def test_type_two_loop_bandwidth_and_margin():
    loop = plain_loop()
    fc, margin = textbook(410e-6, 7.5e3, 32e-12, 283e6)
    assert loop.bandwidth() == pytest.approx(fc, rel=1e-4)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.01)
    assert 3e6 < fc < 6e6


def test_sampling_costs_half_a_reference_period():
    loop = plain_loop(f_ref=200e6)
    fc = loop.bandwidth()
    lost = plain_loop().phase_margin() - loop.phase_margin()
    assert lost == pytest.approx(360 * fc / (2 * 200e6), rel=1e-3)
    delayed = plain_loop(f_ref=200e6, delay=100e-12)
    assert loop.phase_margin() - delayed.phase_margin() == pytest.approx(360 * fc * 100e-12, rel=1e-3)


def test_second_pole_costs_margin():
    base = plain_loop(f_ref=200e6)
    for changed in (base.with_values(c2=2e-12), base.with_values(port_r=5e3, port_c=1.26e-12),
                    base.with_values(varactor_tau=6e-9)):
        assert changed.phase_margin() < base.phase_margin() - 1


def test_doubling_icp_raises_the_bandwidth():
    loop = plain_loop(f_ref=200e6, c2=0.2e-12, port_r=5e3, port_c=1.26e-12, varactor_tau=6e-9)
    double = loop.with_values(icp=2 * loop.icp)
    assert double.bandwidth() > 1.5 * loop.bandwidth()
    half = loop.with_values(kvco=loop.kvco / 2)
    assert half.bandwidth() < 0.75 * loop.bandwidth()


def test_closed_loop_passes_the_reference_in_band():
    loop = plain_loop(f_ref=200e6)
    assert abs(loop.closed_loop(10e3)) == pytest.approx(30, rel=1e-3)
    assert abs(loop.error_transfer(10e3)) < 1e-3
    assert abs(loop.error_transfer(500e6)) == pytest.approx(1, abs=0.05)


def test_worst_bandwidth_in_either_order():
    assert model.worst_bandwidth([3.2e6, 4.0e6, 5.0e6], 3e6, 5.5e6) == 3.2e6
    assert model.worst_bandwidth([5.0e6, 4.0e6, 3.2e6], 3e6, 5.5e6) == 3.2e6
    assert model.worst_bandwidth([3.8e6, 5.4e6], 3e6, 5.5e6) == 5.4e6
    assert model.worst_bandwidth([5.4e6, 3.8e6], 3e6, 5.5e6) == 5.4e6
    with pytest.raises(ValueError):
        model.worst_bandwidth([], 3e6, 5.5e6)


@pytest.mark.parametrize("changes", [dict(icp=0.0), dict(r1=-1.0), dict(c1=NAN), dict(kvco=-283e6),
                                     dict(delay=-1e-12), dict(varactor_tau=-1e-9)])
def test_bad_loop_values_fail(changes):
    with pytest.raises(ValueError):
        plain_loop(**changes)


def test_lock_range_covers_the_residue():
    fit = model.OscillatorFit(tuning_rows())
    low, high = model.lock_range(fit, 7, 0.6, 56e6)
    assert fit.frequency(7, low) == pytest.approx(fit.frequency(7, 0.6) - 56e6, abs=1e3)
    assert fit.frequency(7, high) == pytest.approx(fit.frequency(7, 0.6) + 56e6, abs=1e3)
    assert model.lock_range(fit, 7, 0.6, 200e6) == (0.3, 0.9)
    low, high = model.lock_range(fit, 7, 0.6, 200e6, extend=True)
    assert low < 0.3 and high > 0.9


def test_lock_points_carry_their_vctrl():
    fit = model.OscillatorFit(tuning_rows())
    points = model.lock_points(fit, 7, 0.6, 56e6, 5)
    low, high = model.lock_range(fit, 7, 0.6, 56e6)
    assert [v for v, _ in points] == pytest.approx(list(np.linspace(low, high, 5)), abs=1e-12)
    assert [kvco for _, kvco in points] == pytest.approx([fit.kvco(7, v) for v, _ in points], rel=1e-12)


# PUMP GAIN OVER VCTRL

GAINS = [(0.45, 500e-6), (0.6, 620e-6), (0.8, 560e-6)]


def test_gain_is_linear_between_the_measured_points():
    assert model.gain_at(0.525, GAINS) == pytest.approx(560e-6, rel=1e-12)
    assert model.gain_at(0.5, GAINS) == pytest.approx(540e-6, rel=1e-12)
    assert model.gain_at(0.7, GAINS) == pytest.approx(590e-6, rel=1e-12)
    for v, gain in GAINS:
        assert model.gain_at(v, GAINS) == pytest.approx(gain, rel=1e-12)


@pytest.mark.parametrize("order", [[2, 1, 0], [1, 2, 0], [0, 2, 1]])
def test_gain_points_in_any_order(order):
    points = [GAINS[index] for index in order]
    for v in (0.45, 0.5, 0.6, 0.7, 0.8):
        assert model.gain_at(v, points) == pytest.approx(model.gain_at(v, GAINS), rel=1e-12)
    # The low end keeps its own gain whichever comes first
    assert model.gain_at(0.45, points[::-1]) == pytest.approx(500e-6, rel=1e-12)
    assert model.gain_at(0.8, points[::-1]) == pytest.approx(560e-6, rel=1e-12)


def test_gain_outside_the_measured_points_holds_the_end_value():
    assert model.gain_at(0.3, GAINS) == pytest.approx(500e-6, rel=1e-12)
    assert model.gain_at(0.44, GAINS) == pytest.approx(500e-6, rel=1e-12)
    assert model.gain_at(0.81, GAINS) == pytest.approx(560e-6, rel=1e-12)
    assert model.gain_at(0.9, GAINS) == pytest.approx(560e-6, rel=1e-12)
    assert model.gain_at(0.2, [(0.6, 620e-6)]) == pytest.approx(620e-6, rel=1e-12)


@pytest.mark.parametrize("vctrl, points", [
    (0.5, [(0.45, None), (0.6, 620e-6), (0.8, 560e-6)]),
    (0.5, [(0.45, NAN), (0.6, 620e-6), (0.8, 560e-6)]),
    (0.5, [(0.45, 500e-6), (0.6, float("inf")), (0.8, 560e-6)]),
    (0.5, [(0.45, 500e-6), (0.6, -620e-6), (0.8, 560e-6)]),
    (0.5, [(0.45, 500e-6), (0.6, 0.0), (0.8, 560e-6)]),
    (0.5, [(None, 500e-6), (0.6, 620e-6)]),
    (0.5, [(NAN, 500e-6), (0.6, 620e-6)]),
    (0.5, [(0.45, 500e-6), (0.45, 520e-6), (0.8, 560e-6)]),
    (0.5, [(0.45,), (0.6, 620e-6)]),
    (0.5, [500e-6, (0.6, 620e-6)]),
    (0.5, []),
    (NAN, GAINS),
    (None, GAINS),
])
def test_missing_or_garbled_gain_fails(vctrl, points):
    with pytest.raises(ValueError):
        model.gain_at(vctrl, points)


# PHASE STEP

PARAMS = dict(icp=410e-6, r1=7.5e3, c1=32e-12, c2=0.2e-12, port_r=5e3, port_c=1.26e-12, kvco=283e6,
              varactor_tau=6e-9, delay=0.0, offset_s=-30e-12)


def test_matrix_exponential_known_answers():
    angle = 0.7
    rotation = model.expm(np.array([[0.0, -angle], [angle, 0.0]]))
    assert rotation == pytest.approx(np.array([[np.cos(angle), -np.sin(angle)], [np.sin(angle), np.cos(angle)]]),
                                     abs=1e-14)
    rates = np.array([-3e8, -2.0, 0.0, 1.5])
    assert model.expm(np.diag(rates)) == pytest.approx(np.diag(np.exp(rates)), rel=1e-14, abs=1e-300)


def test_phase_step_starts_at_the_step_and_decays():
    errors = np.array(model.phase_step(PARAMS))
    assert len(errors) == 40
    assert errors[0] == pytest.approx(100e-12 - 30e-12, abs=0.01e-12)
    assert errors[1] < errors[0]
    assert np.max(np.abs(errors[-5:] + 30e-12)) < 15e-12
    long = np.array(model.phase_step(PARAMS, cycles=400))
    assert abs(long[-1] + 30e-12) < 1e-12


def test_phase_step_sign_follows_the_step():
    up = np.array(model.phase_step(dict(PARAMS, offset_s=0.0), step_s=50e-12))
    down = np.array(model.phase_step(dict(PARAMS, offset_s=0.0), step_s=-50e-12))
    assert up[0] == pytest.approx(50e-12) and down[0] == pytest.approx(-50e-12)
    assert np.allclose(up, -down, atol=0.5e-12)


def test_phase_step_with_no_step_stays_in_lock():
    errors = np.array(model.phase_step(PARAMS, step_s=0.0, cycles=20))
    assert np.max(np.abs(errors + 30e-12)) < 1e-15


def test_phase_step_settles_faster_with_more_pump_current():
    slow = np.abs(np.array(model.phase_step(dict(PARAMS, offset_s=0.0), cycles=15)))
    fast = np.abs(np.array(model.phase_step(dict(PARAMS, offset_s=0.0, icp=820e-6), cycles=15)))
    assert fast[5] < 0.8 * slow[5]


def test_phase_step_returns_the_charge_it_pumped():
    """The loop ends at its own frequency, so the filter's net charge and the summed error less the offset vanish."""
    errors = np.array(model.phase_step(PARAMS, cycles=400))
    assert abs(np.sum(errors + 30e-12)) < 0.01 * 70e-12
    assert np.sum(errors[:20] + 30e-12) > 2 * 70e-12


@pytest.mark.parametrize("params", [{}, dict(PARAMS, icp=None), {k: v for k, v in PARAMS.items() if k != "r1"},
                                    dict(PARAMS, offset_s=NAN)])
def test_phase_step_with_missing_values_fails(params):
    with pytest.raises((ValueError, TypeError)):
        model.phase_step(params)


def test_phase_step_rejects_a_step_of_half_a_period():
    with pytest.raises(ValueError):
        model.phase_step(PARAMS, step_s=2.5e-9)
    with pytest.raises(ValueError):
        model.phase_step(PARAMS, cycles=0)


# ADMITTANCE FITS

FREQUENCIES = np.geomspace(100e3, 100e6, 31)


def test_filter_fit_finds_its_values():
    y = model.filter_admittance(FREQUENCIES, 7.5e3, 32e-12, 0.2e-12)
    r1, c1, c2, error = model.fit_filter(FREQUENCIES, y)
    assert (r1, c1, c2) == pytest.approx((7.5e3, 32e-12, 0.2e-12), rel=1e-4)
    assert error < 1e-6
    r1, c1, c2, _ = model.fit_filter(FREQUENCIES, model.filter_admittance(FREQUENCIES, 18e3, 13e-12, 0.4e-12))
    assert (r1, c1, c2) == pytest.approx((18e3, 13e-12, 0.4e-12), rel=1e-4)


def test_series_rc_fit_finds_its_values():
    y = model.series_rc_admittance(FREQUENCIES, 5e3, 1.26e-12)
    assert model.fit_series_rc(FREQUENCIES, y) == pytest.approx((5e3, 1.26e-12), rel=1e-9)


@pytest.mark.parametrize("values", [(7.5e3, 32e-12, 0.2e-12), (1e3, 1e-12, 1e-12), (100e3, 50e-12, 0.05e-12)])
def test_filter_fit_recovers_synthetic_values(values):
    r1, c1, c2, error = model.fit_filter(FREQUENCIES, model.filter_admittance(FREQUENCIES, *values))
    assert (r1, c1, c2) == pytest.approx(values, rel=1e-6)
    assert error < 1e-6


@pytest.mark.parametrize("values", [(5e3, 1.26e-12), (200.0, 40e-12), (50e3, 0.1e-12)])
def test_series_rc_fit_recovers_synthetic_values(values):
    assert model.fit_series_rc(FREQUENCIES, model.series_rc_admittance(FREQUENCIES, *values)) == pytest.approx(
        values, rel=1e-6)


def test_filter_fit_without_a_loss_fails():
    with pytest.raises(ValueError):
        model.fit_filter(FREQUENCIES, 2j * np.pi * FREQUENCIES * 1e-12)


def garbled(index, value):
    y = model.series_rc_admittance(FREQUENCIES, 5e3, 1e-12)
    y[index] = value
    return y


@pytest.mark.parametrize("f, y", [
    (FREQUENCIES[:2], model.series_rc_admittance(FREQUENCIES[:2], 5e3, 1e-12)),
    (FREQUENCIES, np.full(FREQUENCIES.size, NAN)),
    (FREQUENCIES[::-1], model.series_rc_admittance(FREQUENCIES, 5e3, 1e-12)),
    (FREQUENCIES, -model.series_rc_admittance(FREQUENCIES, 5e3, 1e-12)),
    (FREQUENCIES, model.series_rc_admittance(FREQUENCIES, 5e3, 1e-12)[:-1]),
    (FREQUENCIES, garbled(7, NAN)),
    (FREQUENCIES, garbled(-1, 1e-3 - 1e-6j)),
    (FREQUENCIES, garbled(0, 1e-6)),
])
def test_garbled_admittance_fails(f, y):
    with pytest.raises(ValueError):
        model.fit_series_rc(f, y)
    with pytest.raises(ValueError):
        model.fit_filter(f, y)


# NOISE

def test_flat_spectrum_integrates_to_known_jitter():
    f = np.geomspace(10e3, 90e6, 2001)
    density = np.full(f.size, 1e-14)
    expected = np.sqrt(1e-14 * (90e6 - 10e3)) / (2 * np.pi * 6e9)
    assert model.integrated_jitter(f, density) == pytest.approx(expected, rel=1e-9)
    assert model.integrated_jitter(f, 4 * density) == pytest.approx(2 * expected, rel=1e-9)


def test_phase_spectrum_and_dbc_agree():
    assert model.phase_spectrum(-100.0) == pytest.approx(2e-10)
    assert model.dbc(model.phase_spectrum(-123.4)) == pytest.approx(-123.4)


def test_log_interpolation_follows_a_power_law():
    f = np.array([1e5, 1e6, 1e7])
    values = 1e-10 * (f / 1e5) ** -2
    assert model.log_interpolate(f, values, 3e5) == pytest.approx(1e-10 / 9, rel=1e-9)
    assert model.log_interpolate(f, values, 1e8) == pytest.approx(1e-16, rel=1e-9)
    with pytest.raises(ValueError):
        model.log_interpolate(f, -values, 3e5)
    with pytest.raises(ValueError):
        model.log_interpolate(f[::-1], values, 3e5)


def test_budget_shapes_each_source_the_right_way():
    loop = plain_loop(f_ref=200e6, c2=0.2e-12, port_r=5e3, port_c=1.26e-12, varactor_tau=6e-9)
    offsets = [1e3, 1e9]
    flat = {"oscillator_dbc": (offsets, [-120.0, -120.0]), "pump_a2_per_hz": (offsets, [1e-22, 1e-22]),
            "divider_rad2_per_hz": (offsets, [1e-15, 1e-15]), "vmid_v2_per_hz": (offsets, [1e-16, 1e-16])}
    budget = model.jitter_budget(loop, flat, 27.0)
    f, spectra = budget["f"], budget["spectra"]
    assert spectra["oscillator"][0] < 1e-3 * spectra["oscillator"][-1]
    assert spectra["oscillator"][-1] == pytest.approx(2e-12, rel=0.1)
    assert spectra["pump"][0] == pytest.approx(1e-22 * (2 * np.pi / 410e-6) ** 2 * 900, rel=1e-3)
    assert spectra["reference"][0] == pytest.approx(2e-15 * 900, rel=1e-3)
    assert spectra["divider"][0] == pytest.approx(1e-15 * 900, rel=1e-3)
    lag = 1 + (2 * np.pi * 90e6 * 6e-9) ** 2
    assert spectra["vmid"][-1] == pytest.approx(1e-16 * (283e6 / 90e6) ** 2 / lag, rel=0.15)
    middle = np.searchsorted(f, 30e3)
    assert spectra["vmid"][middle] > 5 * spectra["vmid"][0]
    assert budget["total"] == pytest.approx(np.sqrt(sum(v ** 2 for v in budget["jitter"].values())))
    louder = model.jitter_budget(loop, dict(flat, pump_a2_per_hz=(offsets, [4e-22, 4e-22])), 27.0)
    assert louder["jitter"]["pump"] == pytest.approx(2 * budget["jitter"]["pump"], rel=1e-9)
    assert louder["jitter"]["divider"] == pytest.approx(budget["jitter"]["divider"], rel=1e-9)
    assert f[0] == pytest.approx(10e3) and f[-1] == pytest.approx(90e6)


def test_budget_without_the_oscillator_or_with_an_unknown_unit_fails():
    loop = plain_loop(f_ref=200e6)
    with pytest.raises(ValueError):
        model.jitter_budget(loop, {"pump_a2_per_hz": ([1e3, 1e9], [1e-22, 1e-22])}, 27.0)
    with pytest.raises(ValueError):
        model.jitter_budget(loop, {"oscillator_dbc": ([1e3, 1e9], [-120, -140]), "bias_v2": ([1e3, 1e9], [1, 1])},
                            27.0)


# BENCH MEASUREMENTS

def bench_module():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_static_offset_from_two_skews():
    bench = bench_module()
    icp, offset = 400e-6, -30e-12
    skews = (-40e-12, 40e-12)
    charges = [icp * (skew - offset) for skew in skews]
    assert bench.charge_line(skews, charges) == pytest.approx((offset, icp), rel=1e-9)
    assert bench.charge_line(skews[::-1], charges[::-1]) == pytest.approx((offset, icp), rel=1e-9)
    assert bench.charge_line(skews, [icp * (skew - 10e-12) for skew in skews])[0] == pytest.approx(10e-12)


@pytest.mark.parametrize("skews, charges", [((-40e-12, 40e-12), (4e-15, -4e-15)), ((40e-12, 40e-12), (1e-15, 2e-15)),
                                            ((-40e-12, 40e-12), (NAN, 1e-15))])
def test_static_offset_with_a_wrong_sign_or_garbled_input_fails(skews, charges):
    with pytest.raises(ValueError):
        bench_module().charge_line(skews, charges)


def test_varactor_lag_finds_its_time_constant():
    bench = bench_module()
    tau, error = bench.varactor_lag(FREQUENCIES, 0.8 / (1 + 2j * np.pi * FREQUENCIES * 6e-9))
    assert tau == pytest.approx(6e-9, rel=1e-6) and error < 1e-9
    tau, _ = bench.varactor_lag(FREQUENCIES, 0.8 / (1 + 2j * np.pi * FREQUENCIES * 3e-9))
    assert tau == pytest.approx(3e-9, rel=1e-6)
    with pytest.raises(ValueError):
        bench.varactor_lag(FREQUENCIES, 0.8 / (1 - 2j * np.pi * FREQUENCIES * 6e-9))
    with pytest.raises(ValueError):
        bench.varactor_lag(FREQUENCIES[:2], np.ones(2))


def test_monitor_counts_pair_each_low_read_with_the_high_read_after_it():
    bench = bench_module()
    reads = [(1e-6, 4, 0x00), (1.02e-6, 5, 0x04), (2e-6, 4, 0xFF), (2.02e-6, 5, 0x03)]
    assert bench.monitor_counts(reads) == [(1e-6, 1024), (2e-6, 1023)]
    assert bench.monitor_counts(reads[1:]) == [(2e-6, 1023)]
    assert bench.monitor_counts([(1e-6, 5, 4), (1.02e-6, 4, 0)]) == []


def test_reads_fall_in_the_middle_of_a_logic_cycle():
    bench = bench_module()
    assert bench.logic_cycle_middle(1e-9) == pytest.approx(11e-9)
    assert bench.logic_cycle_middle(20.9e-9) == pytest.approx(11e-9)
    assert bench.logic_cycle_middle(21e-9) == pytest.approx(31e-9)
    low, high = bench.monitor_reads(56e-6)
    assert high[0] - low[0] == pytest.approx(20e-9) and (low[1], high[1]) == (4, 5)


def test_charge_line_gives_the_free_gain_and_offset():
    bench = bench_module()
    gain, offset = 560e-6, -12e-12
    errors = [0.0, -22e-12, -11e-12]
    charges = [gain * (error - offset) for error in errors]
    assert bench.charge_line(errors, charges) == pytest.approx((offset, gain), rel=1e-9)
    assert bench.charge_line(errors[::-1], charges[::-1]) == pytest.approx((offset, gain), rel=1e-9)
    # Half the slope is caught, not taken for the gain
    assert bench.charge_line(errors, [c / 2 for c in charges])[1] == pytest.approx(gain / 2, rel=1e-9)


@pytest.mark.parametrize("errors, charges", [([0.0, 10e-12], [2e-15, -2e-15]), ([5e-12, 5e-12], [1e-15, 2e-15]),
                                             ([0.0, 10e-12], [NAN, 1e-15]), ([0.0], [1e-15]),
                                             ([0.0, 10e-12], [1e-15])])
def test_charge_line_with_a_wrong_sign_or_garbled_input_fails(errors, charges):
    with pytest.raises(ValueError):
        bench_module().charge_line(errors, charges)


def test_pair_slope_known_answer_and_failures():
    bench = bench_module()
    assert bench.pair_slope(0.44, 5.960e9, 0.46, 5.968e9, 0.005) == pytest.approx(400e6, rel=1e-9)
    with pytest.raises(ValueError):
        bench.pair_slope(0.46, 5.968e9, 0.44, 5.960e9, 0.005)
    with pytest.raises(ValueError):
        bench.pair_slope(0.44, 5.968e9, 0.46, 5.960e9, 0.005)
    with pytest.raises(ValueError):
        bench.pair_slope(0.44, None, 0.46, 5.960e9, 0.005)
    with pytest.raises(ValueError):
        bench.pair_slope(0.44, 5.960e9, 0.441, 5.961e9, 0.005)


# LOOP OVER THE LOCK RANGE ON THE FREE GAIN AT EACH VCTRL

def range_params(**changes):
    fit = model.OscillatorFit(tuning_rows())
    return dict(PARAMS, fit=fit, band=7, corner="tt", **changes)


def range_loop(icp, kvco):
    return model.loop_over_range(model.Loop(**{**{key: PARAMS[key] for key in model.LOOP_KEYS}, "icp": icp}),
                                 [kvco])[0]


def test_range_figures_take_the_gain_at_each_point():
    bench = bench_module()
    fit = model.OscillatorFit(tuning_rows())
    low, high = model.lock_range(fit, 7, 0.6, 56e6)
    lock = fit.vctrl_for(7, 6.0e9)
    gains = [(low, 300e-6), (lock, 410e-6), (high, 350e-6)]
    results = bench.range_figures(range_params(free_gains=gains), 56e6, points=5)
    found = [(kvco, bandwidth, margin) for band, kvco, bandwidth, margin in results if band == 7]
    points = model.lock_points(fit, 7, 0.6, 56e6, 5)
    assert len(found) == len(points) == 5
    for (v, kvco), (kvco_found, bandwidth, margin) in zip(points, found):
        assert kvco_found == kvco
        assert (bandwidth, margin) == pytest.approx(range_loop(model.gain_at(v, gains), kvco), rel=1e-9)

    # Each end is judged on its own gain: swapping the two moves the ends' bandwidths the other way
    assert found[0][1] == pytest.approx(range_loop(300e-6, points[0][1])[0], rel=1e-9)
    assert found[-1][1] == pytest.approx(range_loop(350e-6, points[-1][1])[0], rel=1e-9)
    swapped = bench.range_figures(range_params(free_gains=[(low, 350e-6), (lock, 410e-6), (high, 300e-6)]), 56e6,
                                  points=5)
    swapped = [bandwidth for band, _, bandwidth, _ in swapped if band == 7]
    assert swapped[0] > found[0][1] and swapped[-1] < found[-1][1]

    # Points beyond the measured ends hold the nearer end's gain, on the neighbours as on the found band
    inner = [(low + 0.03, 300e-6), (lock, 410e-6), (high - 0.03, 350e-6)]
    held = bench.range_figures(range_params(free_gains=inner), 56e6, points=5)
    for band in (6, 7, 8):
        first, *_, last = [(kvco, bandwidth) for code, kvco, bandwidth, _ in held if code == band]
        assert first[1] == pytest.approx(range_loop(300e-6, first[0])[0], rel=1e-9)
        assert last[1] == pytest.approx(range_loop(350e-6, last[0])[0], rel=1e-9)


def test_range_figures_without_measured_gains_take_the_lock_gain():
    bench = bench_module()
    plain = bench.range_figures(range_params(), 56e6, points=5)
    flat = [(0.4, PARAMS["icp"]), (0.8, PARAMS["icp"])]
    assert bench.range_figures(range_params(free_gains=flat), 56e6, points=5) == plain
    for band, kvco, bandwidth, margin in plain:
        assert (bandwidth, margin) == pytest.approx(range_loop(PARAMS["icp"], kvco), rel=1e-9)
    assert {band for band, *_ in plain} == {6, 7, 8}


def test_pump_code_scales_every_measured_gain():
    bench = bench_module()
    params = range_params(free_gains=[(0.45, 300e-6), (0.6, 410e-6), (0.75, 350e-6)])
    changed = bench.at_code(params, 0, r1=5e3)
    assert changed["icp"] == pytest.approx(205e-6, rel=1e-12)
    assert changed["free_gains"] == [(0.45, pytest.approx(150e-6)), (0.6, pytest.approx(205e-6)),
                                     (0.75, pytest.approx(175e-6))]
    assert changed["r1"] == 5e3 and params["free_gains"][0][1] == 300e-6
    assert bench.at_code(params, 4)["free_gains"] == params["free_gains"]
    assert "free_gains" not in bench.at_code(range_params(), 7)
    assert bench.at_code(range_params(), 7)["icp"] == pytest.approx(410e-6 * 11 / 8, rel=1e-12)


# OSCILLATOR FIGURES AND THE NOISE BENCH'S BAND SEARCH

def falling_readings(top=6.40e9, step=55e6, low=0.0):
    """{code: Hz} of bands that fall by step a code, read low by a share low."""
    return {code: (top - step * code) * (1 - low) for code in range(16)}


def test_band_search_from_the_sweeps_takes_the_fine_reading_near_the_target():
    bench = bench_module()
    import vco_noise
    # Band 7 lies 3 MHz from 6 GHz, so its fine reading decides which side it is on
    coarse = falling_readings(top=6.388e9, low=bench.COARSE_LOW)
    asked = []

    def fine(reading):
        def read(code):
            asked.append(code)
            return {6: 6.066e9, 7: reading, 8: 5.940e9}[code]
        return read

    frequency_of = bench.search_frequencies(coarse.get, fine(6.003e9))
    assert frequency_of(3) == pytest.approx(6.388e9 - 3 * 55e6, rel=1e-5)
    assert frequency_of(6) == pytest.approx(6.058e9, rel=1e-5)
    assert not asked
    assert vco_noise.search_band(frequency_of)[0] == 7
    assert vco_noise.search_band(bench.search_frequencies(coarse.get, fine(5.997e9)))[0] == 6
    assert asked == [7, 7]


def test_band_search_from_the_sweeps_without_a_reading_fails():
    bench = bench_module()
    import vco_noise
    readings = bench.Readings(0.6)
    readings.add([(code, 0.6, f, 50, 0.3) for code, f in falling_readings(top=6.386e9, low=bench.COARSE_LOW).items()])
    readings.close()
    frequency_of = bench.search_frequencies(lambda code: readings.get(code, 50), lambda code: readings.get(code, 200))
    assert frequency_of(8) == pytest.approx(6.386e9 - 8 * 55e6, rel=1e-5)
    with pytest.raises(RuntimeError, match="band 7 at vmid at 200"):
        frequency_of(7)
    with pytest.raises(ValueError):
        vco_noise.search_band(bench.search_frequencies(lambda code: float("nan"), lambda code: float("nan")))


def test_readings_keep_vmid_by_steps_and_wait_for_their_run():
    import threading
    bench = bench_module()
    readings = bench.Readings(0.6)
    readings.add([(6, 0.6, 6.1e9, 200, 0.3), (6, 0.6, 6.09e9, 50, 0.3), (6, 0.5, 6.05e9, 200, 0.3)])
    assert readings.get(6, 200) == 6.1e9 and readings.get(6, 50) == 6.09e9
    later = threading.Timer(0.05, readings.add, [[(7, 0.6, 6.05e9, 200, 0.3)]])
    later.start()
    assert readings.get(7, 200) == 6.05e9
    threading.Timer(0.05, readings.close).start()
    with pytest.raises(RuntimeError):
        readings.get(5, 200)


def test_merged_figures_keep_one_value_a_name():
    bench = bench_module()
    assert bench.merged({"found_code": 6, "f_low_ghz": 5.5}, {"found_code": 6, "jitter_ps": 0.5}) == \
        {"found_code": 6, "f_low_ghz": 5.5, "jitter_ps": 0.5}
    with pytest.raises(ValueError, match="found_code"):
        bench.merged({"found_code": 6}, {"found_code": 5})


def test_noise_figures_keep_the_phase_noise_names():
    bench = bench_module()
    figures = bench.noise_figures({"pn_1mhz_dbc": -108.9, "pn_100khz_dbc": -74.5, "band": 5, "kvco_mhz_per_v": 400.0})
    assert figures == {"pn_1mhz_dbc": -108.9, "pn_100khz_dbc": -74.5, "noise_band": 5, "noise_kvco_mhz_per_v": 400.0}


# TUNING SWEEPS FROM A GIVEN SETTLED STATE

def fake_tuning(monkeypatch, top):
    """tuning with stand-ins for its runs: bands fall 55 MHz a code from top, and Kvco is 400 MHz/V."""
    bench_module()
    import tuning
    decks = []

    def frequency(code, v, steps):
        return (top - 55e6 * code + 400e6 * (v - 0.6)) * (1 - (1.3e-3 if steps == tuning.STEPS_BAND else 0))

    def sweep(header, netlist, defined, folder, code, points, steps, f_guess, state, tag=""):
        decks.append((code, tuple(points), steps))
        return [(code, v, frequency(code, v, steps), steps, 0.3) for v in points]

    def stress(header, netlist, defined, folder, state, vmid):
        decks.append((tuning.SETTLE_CODE, (vmid, *tuning.ENDS), tuning.STEPS_DENSE))
        return [(tuning.SETTLE_CODE, v, frequency(tuning.SETTLE_CODE, v, tuning.STEPS_DENSE), tuning.STEPS_DENSE, 0.3)
                for v in (vmid, *tuning.ENDS)], {"peak_device_v": 1.2}

    def settled_state(corner, folder, header, netlist):
        raise AssertionError("the given state is settled again")

    monkeypatch.setattr(tuning, "sweep", sweep)
    monkeypatch.setattr(tuning, "stress", stress)
    monkeypatch.setattr(tuning, "settled_state", settled_state)
    t = np.linspace(0, 50e-9, 101)
    state = {"table": {"time": t, **{f"i({name})": np.full(t.size, -1e-3) for name in tuning.SUPPLIES}},
             "t_start": 25e-9, "frequency": 5.99e9, "amplitude": 0.27, "residual_hz": 1e5}
    return tuning, state, decks


@pytest.mark.parametrize("top, found", [(6.38e9, 7), (6.33e9, 6), (6.10e9, 2)])
def test_sweeps_run_every_fine_point_once_and_report_the_found_band_early(monkeypatch, top, found):
    tuning, state, decks = fake_tuning(monkeypatch, top)
    reported = []
    result = tuning.sweeps("tt", "unused", "", "", 1, state, reported.append)
    assert result["figures"]["found_code"] == found
    assert result["figures"]["kvco_mhz_per_v"] == pytest.approx(400.0)

    # Every point at the fine step is simulated once, and the table holds each dense band's whole sweep
    fine = [(code, v) for code, points, steps in decks if steps == tuning.STEPS_DENSE for v in points]
    assert len(fine) == len(set(fine))
    table = {(code, v) for code, v, f, steps, _ in result["table"] if steps == tuning.STEPS_DENSE}
    dense = {(code, v) for code in (found - 1, found, found + 1) for v in tuning.DENSE}
    assert table == dense | {(15, 0.3), (0, 0.9)}

    # The found band's reading at vmid is among the first two decks after the coarse ones
    after_coarse = [rows for rows in reported if rows[0][3] == tuning.STEPS_DENSE]
    assert any((code, v) == (found, 0.6) for rows in after_coarse[:2] for code, v, *_ in rows)
