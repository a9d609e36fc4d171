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


def test_group_of_takes_the_first_match():
    groups = [("tail", r"xmt\."), ("any", r"\.")]
    assert noise.group_of("n.xvco.xcore.xmt.nsg13_lv_nmos", groups) == "tail"
    assert noise.group_of("n.xvco.xcore.xm1.nsg13_lv_nmos", groups) == "any"
    assert noise.group_of("r1", groups) == "other"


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
    assert len([line for line in copy.splitlines() if line.startswith("x")]) == 4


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
