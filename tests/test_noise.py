import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krivo import noise, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 6.0e9
PERIOD = 1 / F0


def stepped_sine(step, moment=2e-9, length=4e-9, steps=200):
    t = np.arange(int(length * F0 * steps)) / (F0 * steps)
    phase = 2 * np.pi * F0 * t + np.where(t >= moment, step, 0.0)
    return t, 0.3 * np.sin(phase)


# PHASE FROM ZERO CROSSINGS

@pytest.mark.parametrize("step", [0.01, -0.004, 0.2])
def test_phase_step_of_a_sine(step):
    t, v = stepped_sine(step)
    found = noise.phase_step(t, v, 2e-9, PERIOD, (-1.5e-9, -0.1e-9), (0.2e-9, 1.5e-9))
    assert found == pytest.approx(step, abs=2e-5)


def test_phase_step_ignores_a_period_error():
    t, v = stepped_sine(0.01)
    found = noise.phase_step(t, v, 2e-9, PERIOD * 1.002, (-1.5e-9, -0.1e-9), (0.2e-9, 1.5e-9))
    assert found == pytest.approx(0.01, abs=2e-5)


def test_phase_at_reads_the_phase_from_a_rising_crossing():
    t = np.arange(4000) / (F0 * 200)
    v = 0.3 * np.sin(2 * np.pi * F0 * t - 1.0)
    moment = 2e-9
    expected = np.mod(2 * np.pi * F0 * moment - 1.0, 2 * np.pi)
    assert noise.phase_at(t, v, moment, PERIOD, (-1e-9, 0.0)) == pytest.approx(expected, abs=1e-4)


def test_phase_at_tells_a_falling_start_from_a_rising_one():
    t = np.arange(4000) / (F0 * 200)
    v = -0.3 * np.sin(2 * np.pi * F0 * t)
    expected = np.mod(2 * np.pi * F0 * 2e-9 + np.pi, 2 * np.pi)
    assert noise.phase_at(t, v, 2e-9, PERIOD, (-1e-9, 0.0)) == pytest.approx(expected, abs=1e-4)


def test_phase_step_without_crossings_fails():
    t = np.linspace(0, 4e-9, 1000)
    with pytest.raises(ValueError):
        noise.phase_step(t, np.full(t.size, 0.2), 2e-9, PERIOD, (-1.5e-9, -0.1e-9), (0.2e-9, 1.5e-9))


def test_phase_step_with_a_glitch_fails():
    t, v = stepped_sine(0.01)
    # a dip through zero in the middle of a high half cycle adds two crossings off the half-period grid
    peak = np.flatnonzero((t > 2.5e-9) & (v > 0.29))[0]
    v[peak:peak + 3] = -0.05
    with pytest.raises(ValueError):
        noise.phase_step(t, v, 2e-9, PERIOD, (-1.5e-9, -0.1e-9), (0.2e-9, 1.5e-9))


def test_phase_step_of_garbled_trace_fails():
    t, v = stepped_sine(0.01)
    v[100] = np.nan
    with pytest.raises(ValueError):
        noise.phase_step(t, v, 2e-9, PERIOD, (-1.5e-9, -0.1e-9), (0.2e-9, 1.5e-9))


# IMPULSE SENSITIVITY FUNCTION

def test_twice_the_kick_charge_halves_gamma():
    steps = np.array([0.01, -0.005])
    single = noise.isf_samples(steps, 4e-15, 0.4e-12)
    double = noise.isf_samples(steps, 8e-15, 0.4e-12)
    assert single == pytest.approx([1.0, -0.5])
    assert double == pytest.approx([0.5, -0.25])


def test_kick_of_zero_charge_fails():
    with pytest.raises(ValueError):
        noise.isf_samples([0.01], 0.0, 0.4e-12)


def test_fourier_fit_of_irregular_samples():
    phases = np.mod(np.arange(20) * 2 * np.pi * 0.37, 2 * np.pi)
    values = 0.1 + np.cos(phases) - 0.3 * np.sin(3 * phases)
    series = noise.fourier_fit(phases, values, 4)
    assert series[0] == pytest.approx(0.1, abs=1e-9)
    assert series[1][0] == pytest.approx(1.0, abs=1e-9)
    assert series[2][2] == pytest.approx(-0.3, abs=1e-9)
    assert noise.rms(series) == pytest.approx(np.sqrt(0.01 + 0.5 + 0.045), rel=1e-9)
    assert noise.evaluate(series, [0.0, np.pi / 2]) == pytest.approx([1.1, 0.1 + 0.3])


def test_fourier_fit_with_too_few_samples_fails():
    with pytest.raises(ValueError):
        noise.fourier_fit([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 2)


# CYCLOSTATIONARY SUM

def test_known_isf_gives_known_phase_noise():
    phases = 2 * np.pi * np.arange(64) / 64
    gamma = np.cos(phases)
    term = noise.white_term(gamma, np.full(64, 1e-22))
    assert term == pytest.approx(0.5e-22)
    # 1e-22 A^2/Hz with Gamma_rms^2 = 1/2, q_max 0.4 pC, at 1 MHz: worked by hand
    assert noise.phase_noise(term, 0.4e-12, 1e6) == pytest.approx(-114.025, abs=0.01)


def test_phase_noise_falls_20_db_a_decade():
    assert noise.phase_noise(1e-22, 0.4e-12, 1e5) - noise.phase_noise(1e-22, 0.4e-12, 1e6) == pytest.approx(20.0)


def test_dc_term_keeps_the_sign_of_the_source():
    phases = 2 * np.pi * np.arange(64) / 64
    gamma = np.cos(phases)
    switched = noise.dc_term(gamma, np.sign(gamma) * 1e-11)
    steady = noise.dc_term(gamma, np.full(64, 1e-11))
    assert switched == pytest.approx((2 / np.pi * 1e-11) ** 2, rel=0.01)
    assert steady == pytest.approx(0.0, abs=1e-30)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        noise.white_term([1.0, 0.5], [1e-22, -1e-22])


def test_fm_noise_of_a_known_frequency_noise():
    # 2 Hz^2/Hz at 1 MHz: S_phi = 2e-12, L = 1e-12
    assert noise.fm_noise(2.0, 1e6) == pytest.approx(-120.0)


def test_leeson_known_tank():
    # 350 ohm, 1 nH, 0.6 V differential peak at 6 GHz, F = 2, 300 K: worked by hand
    assert noise.leeson_estimate(350, 1e-9, 0.6, 6e9, 1e6, 300) == pytest.approx(-114.73, abs=0.01)


# SPECTRA

def test_integral_of_a_power_law():
    f = np.logspace(3, 8, 11)
    assert noise.integrate(f, 1.0 / f ** 2, 1e4, 1e6) == pytest.approx(1e-4 - 1e-6, rel=1e-9)
    assert noise.integrate(f, np.full(f.size, 2.0), 1e4, 1e6) == pytest.approx(2 * (1e6 - 1e4), rel=1e-9)


def test_jitter_of_a_flat_phase_noise():
    f = np.logspace(4, 8, 9)
    found = noise.jitter(f, np.full(f.size, -120.0), 6e9, 1e4, 9e7)
    assert found == pytest.approx(np.sqrt(2 * 1e-12 * (9e7 - 1e4)) / (2 * np.pi * 6e9), rel=1e-9)


def test_interpolate_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        noise.interpolate([1e4, 1e5], [1.0, 0.1], 1e6)


# RAW FILES

def test_raw_densities_keep_device_totals():
    plot = noise.read_raw(CASES / "noise_density_raw.txt")[0]
    assert plot["frequency"] == pytest.approx([1e4, 1e5])
    densities = noise.device_densities(plot)
    assert sorted(densities) == ["n.xvco.xcore.xm1.nsg13_lv_nmos", "n.xvco.xcore.xrp.nr1"]
    assert densities["n.xvco.xcore.xm1.nsg13_lv_nmos"] == pytest.approx([4e-22, 1e-22])


def test_raw_complex_transfer():
    plot = noise.read_raw(CASES / "noise_transfer_raw.txt")[0]
    assert plot["v(out)"][0] == pytest.approx(-0.25 + 0.001j)
    assert plot["v(out)"][1].real == pytest.approx(-0.24)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    text = (CASES / "noise_density_raw.txt").read_text().replace("2.000000000000000e-11", "2.0e-1x")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "bad.raw")


def test_truncated_raw_file_fails(tmp_path):
    lines = (CASES / "noise_density_raw.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "short.raw")


def test_assign_groups_takes_the_first_match():
    groups = [("tail", r"xmt\."), ("any", r"\.")]
    assert noise.assign_groups(["n.xvco.xcore.xmt.nsg13_lv_nmos", "n.xvco.xcore.xm1.nsg13_lv_nmos"], groups) == \
        {"n.xvco.xcore.xmt.nsg13_lv_nmos": "tail", "n.xvco.xcore.xm1.nsg13_lv_nmos": "any"}
    assert noise.assign_groups(["n.xvco.xcore.xmt.nsg13_lv_nmos"], groups[::-1]) == \
        {"n.xvco.xcore.xmt.nsg13_lv_nmos": "any"}
    with pytest.raises(ValueError, match="r1"):
        noise.assign_groups(["n.xmt.m", "r1"], groups)


def test_assign_groups_names_every_device_left_over():
    groups = [("tail", r"xmt\.")]
    with pytest.raises(ValueError, match="xm1.*xm2|xm2.*xm1"):
        noise.assign_groups(["n.xmt.m", "n.xm1.m", "n.xm2.m"], groups)
    with pytest.raises(ValueError):
        noise.assign_groups([], groups)


# STATIC PUSHING

def test_static_pushing_of_a_straight_line():
    found = noise.static_pushing("tail", "A", (-1e-4, 5.9969e9), (0.0, 6.0e9), (1e-4, 6.0031e9))
    assert found["slope"] == pytest.approx(31e6 / 1e-3)
    assert found["mismatch"] == pytest.approx(0.0, abs=1e-6)


def test_static_pushing_takes_the_outer_runs_of_an_uneven_step():
    found = noise.static_pushing("vb", "V", (0.70, 6.0e9 - 0.2e6), (0.72, 6.0e9), (0.75, 6.0e9 + 0.3e6))
    assert found["slope"] == pytest.approx(0.5e6 / 0.05)
    assert found["one_sided"] == pytest.approx((10e6, 10e6))


@pytest.mark.parametrize("lower, upper", [(3.0e6, 2.3e6), (2.3e6, 3.0e6)])
def test_static_pushing_fails_when_one_side_bends(lower, upper):
    # 23 % apart, in both orders
    with pytest.raises(ValueError, match="tail"):
        noise.static_pushing("tail", "A", (-1e-4, 6e9 - lower), (0.0, 6e9), (1e-4, 6e9 + upper))


def test_static_pushing_within_the_bound_passes_in_both_orders():
    for lower, upper in [(3.0e6, 2.5e6), (2.5e6, 3.0e6)]:
        found = noise.static_pushing("tail", "A", (-1e-4, 6e9 - lower), (0.0, 6e9), (1e-4, 6e9 + upper))
        assert found["mismatch"] == pytest.approx(0.5 / 3.0)


def test_static_pushing_with_swapped_runs_fails():
    with pytest.raises(ValueError):
        noise.static_pushing("tail", "A", (1e-4, 6.0031e9), (0.0, 6.0e9), (-1e-4, 5.9969e9))


@pytest.mark.parametrize("runs", [
    [(-1e-4, 6e9), (0.0, 6e9), (1e-4, 6e9)],
    [(-1e-4, np.nan), (0.0, 6e9), (1e-4, 6e9)],
    [(-1e-4, 6e9), (0.0,), (1e-4, 6e9)],
])
def test_static_pushing_without_a_clean_answer_fails(runs):
    with pytest.raises(ValueError):
        noise.static_pushing("tail", "A", *runs)


def test_static_pushing_of_an_unknown_unit_fails():
    with pytest.raises(ValueError):
        noise.static_pushing("tail", "mA", (-1e-4, 5.9969e9), (0.0, 6.0e9), (1e-4, 6.0031e9))


def test_pushed_white_current_gives_a_known_phase_noise():
    f = np.array([1e5, 1e6, 1e7])
    pushing = {"unit": "A", "slope": 31e9}
    # 1e-22 A^2/Hz at 31 MHz/mA: S_f = 0.0961 Hz^2/Hz, L(1 MHz) = 4.805e-14, worked by hand
    found = noise.pushed_noise(f, np.full(3, 1e-22), "A", pushing)
    assert 10 * np.log10(found[1]) == pytest.approx(-133.183, abs=0.005)
    assert 10 * np.log10(found[0] / found[1]) == pytest.approx(20.0)


def test_twice_the_pushing_is_6_db():
    f = np.array([1e6])
    single = noise.pushed_noise(f, [1e-22], "A", {"unit": "A", "slope": 31e9})
    double = noise.pushed_noise(f, [1e-22], "A", {"unit": "A", "slope": 62e9})
    assert 10 * np.log10(double / single) == pytest.approx(6.0206, abs=1e-3)


def test_pushed_noise_of_a_voltage_at_a_current_pushing_fails():
    with pytest.raises(ValueError):
        noise.pushed_noise([1e6], [1e-16], "V", {"unit": "A", "slope": 31e9})
    with pytest.raises(ValueError):
        noise.pushed_noise([1e6], [1e-16], "mV", {"unit": "mV", "slope": 31e9})


@pytest.mark.parametrize("density", [None, [], [np.nan], [-1e-22]])
def test_pushed_noise_of_a_missing_or_bad_density_fails(density):
    with pytest.raises((ValueError, TypeError)):
        noise.pushed_noise([1e6], density, "A", {"unit": "A", "slope": 31e9})


def test_pushed_noise_without_a_pushing_fails():
    with pytest.raises((ValueError, KeyError, TypeError)):
        noise.pushed_noise([1e6], [1e-22], "A", {"unit": "A"})


def test_equivalent_current_of_a_source_at_a_node():
    # 1e-22 A^2/Hz into a node whose impedance changes over the cycle and with frequency
    impedance = np.array([[1e3 + 2e3j, 500.0], [-4e3, 250j]])
    voltage = 1e-22 * np.abs(impedance) ** 2
    assert noise.equivalent_current(voltage, impedance) == pytest.approx([1e-22, 1e-22])
    assert noise.equivalent_current(4 * voltage, impedance) == pytest.approx([4e-22, 4e-22])


def test_equivalent_current_with_a_dead_node_or_mismatched_shapes_fails():
    with pytest.raises(ValueError):
        noise.equivalent_current([[1e-16, 1e-16]], [[1e3, 0.0]])
    with pytest.raises(ValueError):
        noise.equivalent_current([[1e-16, 1e-16]], [[1e3]])
    with pytest.raises(ValueError):
        noise.equivalent_current([1e-16], [1e3])


def test_isf_gain_of_a_switched_tail():
    phases = 2 * np.pi * np.arange(64) / 64
    gamma = np.cos(phases)
    q_max = 0.4e-12
    found = noise.isf_gain(gamma, np.sign(gamma), q_max)
    assert found == pytest.approx(2 / np.pi / (2 * np.pi * q_max), rel=0.01)
    assert noise.isf_gain(gamma, -np.sign(gamma), q_max) == pytest.approx(-found)
    with pytest.raises(ValueError):
        noise.isf_gain(gamma, np.sign(gamma)[:10], q_max)


# SAMPLED AND SWITCHED SOURCES

def test_white_noise_sampled_folds_its_bandwidth():
    f = np.logspace(4, 10, 61)
    density = np.full(f.size, 1e-18)
    at = np.array([1e6, 1e7])
    # bands up to 10 GHz land on each frequency, two for every 200 MHz of bandwidth
    assert noise.aliased(f, density, at, 200e6) == pytest.approx(1e-18 * 2 * 1e10 / 200e6, rel=0.01)


def test_aliasing_keeps_a_narrow_noise_alone():
    f = np.array([1e4, 1e6, 1e7, 1.1e7, 1e10])
    density = np.array([1e-18, 1e-18, 1e-18, 1e-40, 1e-40])
    assert noise.aliased(f, density, np.array([1e6]), 200e6)[0] == pytest.approx(1e-18, rel=1e-6)


def test_aliasing_above_half_the_rate_fails():
    with pytest.raises(ValueError):
        noise.aliased([1e4, 1e9], [1.0, 1.0], np.array([150e6]), 200e6)


def test_switched_source_counts_white_by_share_and_flicker_by_share_squared():
    density = np.array([1e-21, 1e-22, 1e-23])
    found = noise.switched(density, 0.1)
    assert found == pytest.approx([1e-24 + 1e-2 * (1e-21 - 1e-23), 1e-24 + 1e-2 * (1e-22 - 1e-23), 1e-24])


def test_switched_share_outside_a_cycle_fails():
    with pytest.raises(ValueError):
        noise.switched([1e-22], 1.5)


# BENCH HELPERS

sys.path.insert(0, str(ROOT / "benches"))
import loop_noise  # noqa: E402
import vco_noise  # noqa: E402


def test_coil_inductance_is_the_sum_of_its_halves():
    assert vco_noise.coil_inductance() == pytest.approx(1.0e-9)


def test_kick_source_carries_its_charge():
    line = vco_noise.kick_source([1e-9, 2e-9], [1e-3, 2e-3])
    points = np.array(line[line.index("(") + 1:line.index(")")].split(), dtype=float).reshape(-1, 2)
    assert line.split()[1:3] == ["tankn", "tankp"]
    charge = np.sum(0.5 * (points[1:, 1] + points[:-1, 1]) * np.diff(points[:, 0]))
    assert charge == pytest.approx(4e-15 + 8e-15, rel=1e-9)


def test_kicks_step_through_the_cycle():
    times, spacing = vco_noise.kick_times(vco_noise.KICKS, PERIOD)
    phases = np.mod((times - times[0]) / PERIOD, 1.0)
    assert np.sort(phases) == pytest.approx(np.arange(vco_noise.KICKS) / vco_noise.KICKS, abs=1e-9)


def test_tail_copy_takes_the_four_tail_devices():
    text = (ROOT / "circuits" / "vco_core.sp").read_text()
    copy = loop_noise.tail_copy(text)
    assert copy.startswith(".subckt tail_copy itail vcs vss")
    devices = [line for line in copy.splitlines() if line.startswith("x")]
    assert len(devices) == 8
    assert not any(" hold " in line for line in devices)


def test_tail_copy_without_the_core_fails():
    with pytest.raises(spice.SimulationError):
        loop_noise.tail_copy(".subckt other a b\n.ends\n")


def test_split_by_device_name():
    densities = {"n.xcp.xa.nsg13_lv_pmos": np.array([1.0, 2.0]), "n.xbias.xb.nr1": np.array([3.0, 4.0])}
    chosen, others = loop_noise.split(densities, r"\bxcp\.")
    assert chosen == pytest.approx([1.0, 2.0])
    assert others == pytest.approx([3.0, 4.0])
    with pytest.raises(ValueError):
        loop_noise.split(densities, r"\bxdiv2\.")


def synthetic_chain(flop=True):
    t = np.arange(0, 3e-9, 1e-12)
    level = 0.6

    def ramp(moment, slope):
        return np.clip(level + slope * (t - moment), 0.0, 1.2)

    table = {"time": t, "v(divp)": 0.6 + 0.2 * np.tanh((t - 1.0e-9) / 20e-12), "v(divn)": np.full(t.size, 0.6),
             "v(clk)": ramp(1.3e-9, 10e9), "v(fb)": ramp(1.6e-9, 20e9),
             "v(fbq)": ramp(1.9e-9, 30e9) if flop else np.zeros(t.size)}
    return table


def test_stage_edges_follow_the_path_of_the_feedback_edge():
    moments, slews = loop_noise.stage_edges(synthetic_chain(), 1.2)
    assert moments["v(divp,divn)"] == pytest.approx(1.0e-9, abs=2e-12)
    assert moments["v(clk)"] == pytest.approx(1.3e-9, abs=2e-12)
    assert moments["v(fb)"] == pytest.approx(1.6e-9, abs=2e-12)
    assert moments["v(fbq)"] == pytest.approx(1.9e-9, abs=2e-12)
    assert slews["v(clk)"] == pytest.approx(10e9, rel=0.01)
    assert slews["v(fbq)"] == pytest.approx(30e9, rel=0.01)
    assert slews["v(divp,divn)"] == pytest.approx(0.2 / 20e-12, rel=0.01)


def test_stage_edges_without_the_flip_flop_edge_fails():
    with pytest.raises(ValueError):
        loop_noise.stage_edges(synthetic_chain(flop=False), 1.2)


# BAND SEARCH

def falling_bands(top=6.4e9, step=55e6):
    return lambda code: top - step * code


def test_band_search_keeps_a_bit_while_the_tank_is_above_the_target():
    code, trials = vco_noise.search_band(falling_bands())
    # 6.4 GHz - 55 MHz x code is above 6 GHz up to code 7
    assert code == 7
    assert [trial for trial, _ in trials] == [8, 4, 6, 7]


@pytest.mark.parametrize("top, expected", [(7.0e9, 15), (5.9e9, 0)])
def test_band_search_at_the_ends_of_the_range(top, expected):
    assert vco_noise.search_band(falling_bands(top))[0] == expected


def test_band_search_picks_the_band_above_the_target_from_either_side():
    # a target just above and just below band 9's frequency
    curve = falling_bands()
    assert vco_noise.search_band(curve, target=curve(9) - 1e6)[0] == 9
    assert vco_noise.search_band(curve, target=curve(9) + 1e6)[0] == 8


def test_band_search_without_a_frequency_fails():
    with pytest.raises(ValueError):
        vco_noise.search_band(lambda code: float("nan"))


# PUSH SOURCES AND DEVICE GROUPS

def test_push_sources_step_the_right_nodes():
    assert vco_noise.push_source("tail", 1e-4, 0.0).split()[1:3] == ["xvco.vcs", "0"]
    assert float(vco_noise.push_source("vgf", -0.025, 1.12).split()[-1]) == pytest.approx(1.095)
    with pytest.raises(ValueError):
        vco_noise.push_source("vb", 3e-7, 0.72)


def test_every_oscillator_device_has_a_group():
    devices = (CASES / "vco_noise_devices.txt").read_text().split()
    groups = noise.assign_groups(devices, vco_noise.GROUPS)
    assert groups["n.xvco.xcore.xmt.nsg13_lv_nmos"] == "tail"
    assert groups["r.xvco.xcore.xcf3.r1"] == "tail"
    assert groups["n.xvco.xcore.xpt.nsg13_lv_nmos"] == "tail"
    assert groups["n.xbias.xtailout1.nsg13_lv_pmos"] == "tail"
    assert groups["n.xvco.xcore.xrfg.nr1"] == "bias"
    assert groups["r.xvco.xcore.xcfg1.r1"] == "bias"
    assert groups["n.xvco.xcore.xhip.nsg13_lv_pmos"] == "bias"
    assert groups["n.xvco.xcore.xrg2.nr1"] == "resistors"
    assert groups["r.xvco.xcoil.rp"] == "tank"
    assert groups["n.xdiv.xckm1.nsg13_lv_nmos"] == "loads"
    assert groups["r.xvco.xwn.r1"] == "loads"
    assert groups["n.xrc.nr1"] == "feed"


def test_extracted_names_have_groups():
    groups = noise.assign_groups(["n.xvco.xcore.xrf_2.nr1", "n.xvco.xcore.xrfg_3.nr1", "r.xvco.xcore.rfloat12",
                                  "n.xvco.xcore.xm1.nsg13_lv_nmos"], vco_noise.GROUPS)
    assert groups == {"n.xvco.xcore.xrf_2.nr1": "tail", "n.xvco.xcore.xrfg_3.nr1": "bias",
                      "r.xvco.xcore.rfloat12": "floating", "n.xvco.xcore.xm1.nsg13_lv_nmos": "pair"}
    assert {"floating", "feed"} <= vco_noise.EXCLUDED


def test_a_new_device_fails_with_its_name():
    with pytest.raises(ValueError, match="xvco.xcore.xnew"):
        noise.assign_groups(["n.xvco.xcore.xnew.nsg13_lv_nmos"], vco_noise.GROUPS)
