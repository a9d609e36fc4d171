import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from krivo import behavioural, model, spice  # noqa: E402

ROWS = [(code, vctrl, 6.55e9 - 63e6 * code + 280e6 * (vctrl - 0.6) - 60e6 * (vctrl - 0.6) ** 2, 200)
        for code in range(16) for vctrl in (0.3, 0.45, 0.6, 0.75, 0.9)]


@pytest.fixture(scope="module")
def fit():
    return model.OscillatorFit(ROWS)


# OSCILLATOR

@pytest.mark.parametrize("band, vctrl", [(9, 0.55), (2, 0.83)])
def test_oscillator_runs_at_the_fit(fit, tmp_path, band, vctrl):
    f_fb, f_fb4 = behavioural.oscillator_frequency(fit, tmp_path, band, vctrl)
    expected = fit.frequency(band, vctrl)
    assert f_fb == pytest.approx(expected, rel=1e-4)
    assert f_fb4 == pytest.approx(expected, rel=1e-4)


def test_band_bits_pick_their_band(fit, tmp_path):
    # band 5 and band 10 differ by 315 MHz, and a swapped bit order would read 10 as 5
    f5, _ = behavioural.oscillator_frequency(fit, tmp_path, 5, 0.6, cycles=4)
    f10, _ = behavioural.oscillator_frequency(fit, tmp_path, 10, 0.6, cycles=4)
    assert f5 == pytest.approx(fit.frequency(5, 0.6), rel=1e-4)
    assert f10 == pytest.approx(fit.frequency(10, 0.6), rel=1e-4)


def test_band_expression_goes_on_linearly_past_the_ends(fit, tmp_path):
    points = [0.1, 0.3, 0.52, 0.9, 1.1]
    lines = ["band expression", "vx x 0 0"]
    lines += [f"bf{k} f{k} 0 v={{{behavioural.band_expression(fit, 3, f'(v(x)+{x})')}}}"
              for k, x in enumerate(points)]
    lines += [".control", "op", *(f"print f{k}" for k in range(len(points))), ".endc", ".end"]
    found = spice.measures(spice.run("\n".join(lines) + "\n", tmp_path, "expression"))
    for k, x in enumerate(points):
        assert found[f"f{k}"] * 1e9 == pytest.approx(fit.frequency(3, x), rel=1e-9)


class _Pieces:
    bands = list(range(16))

    def __init__(self, pieces):
        self.pieces = pieces

    def segments(self, band):
        return self.pieces


@pytest.mark.parametrize("pieces", [[], [(0.6, 0.3, 6e9, 3e8, 0, 0)], [(0.3, 0.6, float("nan"), 3e8, 0, 0)]])
def test_bad_spline_pieces_fail(pieces):
    with pytest.raises(ValueError, match="band"):
        behavioural.oscillator_subckt(_Pieces(pieces))


def test_subckt_needs_every_band():
    partial = model.OscillatorFit([row for row in ROWS if row[0] != 7])
    with pytest.raises(ValueError, match="band"):
        behavioural.oscillator_subckt(partial)


# RECORDS

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def record():
    return behavioural.read_vcd(CASES / "behavioural_events_vcd.txt")


def test_vcd_levels_and_times(record):
    assert behavioural.rising_edges(record, "ref_d") == pytest.approx([1e-9, 6e-9, 11e-9])
    assert behavioural.rising_edges(record, "fb_d") == pytest.approx([1.04e-9, 5.99e-9, 11e-9])
    assert behavioural.level_at(record, "ref_d", 3.4e-9) == 1
    assert behavioural.level_at(record, "ref_d", 3.5e-9) == 0
    assert behavioural.first_rise(record, "locked") == pytest.approx(12e-9)
    assert behavioural.first_rise(record, "locked", 12.5e-9) == pytest.approx(12.5e-9)
    assert behavioural.first_rise(record, "rdata0", 7.5e-9) == pytest.approx(7.5e-9)


def test_word_reads_bit_zero_as_least_significant(record):
    assert behavioural.word_at(record, "rdata", 3, 6e-9) == 4
    assert behavioural.word_at(record, "rdata", 1, 8e-9) == 1
    with pytest.raises(ValueError, match="unknown"):
        behavioural.word_at(record, "rdata", 3, 8e-9)


def test_missing_signal_fails(record):
    with pytest.raises(ValueError, match="no signal"):
        behavioural.rising_edges(record, "clk_fb4")


@pytest.mark.parametrize("change, message", [
    (("$timescale 1 ps $end", ""), "timescale"),
    (("#6000", "#5000"), "back"),
    (('\n1"\n#3500', '\n7"\n#3500'), "bad change"),
    (("#8500", "#85x0"), "bad time"),
    (("$enddefinitions $end", ""), "end of definitions"),
])
def test_garbled_vcd_fails(tmp_path, change, message):
    text = (CASES / "behavioural_events_vcd.txt").read_text().replace(*change, 1)
    path = tmp_path / "events.vcd"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        behavioural.read_vcd(path)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        behavioural.read_vcd(tmp_path / "events.vcd")


# PHASE ERROR AND LOCK TIME

def test_cycle_errors_sign_and_size(record):
    times, errors = behavioural.cycle_errors(behavioural.rising_edges(record, "ref_d"),
                                             behavioural.rising_edges(record, "fb_d"))
    assert times == pytest.approx([1e-9, 6e-9, 11e-9])
    assert errors == pytest.approx([40e-12, -10e-12, 0.0], abs=1e-15)


def test_cycle_errors_swapped_edges_change_sign():
    ref = np.arange(10) * 5e-9
    fb = ref + 100e-12
    _, lag = behavioural.cycle_errors(ref, fb)
    _, lead = behavioural.cycle_errors(fb, ref)
    assert lag == pytest.approx(np.full(10, 100e-12))
    assert lead == pytest.approx(np.full(10, -100e-12))


def test_cycle_errors_skip_reference_edges_outside_the_feedback():
    ref = np.arange(10) * 5e-9
    fb = ref[3:7] + 1e-9
    times, errors = behavioural.cycle_errors(ref, fb)
    assert times == pytest.approx(ref[3:7])
    assert errors == pytest.approx(np.full(4, 1e-9))


@pytest.mark.parametrize("ref, fb", [([1e-9], [1e-9, 2e-9]), ([2e-9, 1e-9], [1e-9, 2e-9]),
                                     ([1e-9, np.nan], [1e-9, 2e-9]), ([1e-9, 2e-9], [5e-9, 6e-9])])
def test_cycle_errors_refuse_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        behavioural.cycle_errors(ref, fb)


def decay(tau_cycles, cycles=120, start=100e-12, final=-30e-12):
    times = np.arange(cycles) * 5e-9
    errors = final + (start - final) * np.exp(-np.arange(cycles) / tau_cycles)
    return times, errors


def test_lock_time_known_answer():
    # 130 ps decaying to within 25 ps after ln(130/25)*tau = 1.65 tau
    times, errors = decay(10)
    assert behavioural.lock_time(times, errors) == pytest.approx(17 * 5e-9)
    times, errors = decay(20)
    assert behavioural.lock_time(times, errors) == pytest.approx(33 * 5e-9)


def test_lock_time_of_a_loop_still_moving_is_none():
    times = np.arange(100) * 5e-9
    errors = np.linspace(0, 600e-12, 100)
    assert behavioural.lock_time(times, errors) is None


@pytest.mark.parametrize("times, errors", [(np.arange(5) * 5e-9, np.zeros(5)),
                                           (np.arange(20) * 5e-9, np.zeros(19)),
                                           (np.arange(20) * 5e-9, np.full(20, np.nan))])
def test_lock_time_refuses_bad_records(times, errors):
    with pytest.raises(ValueError):
        behavioural.lock_time(times, errors)


# HOST

def test_host_write_is_one_logic_period_and_reads_hold_the_address():
    host = behavioural.Host(reset_release=31e-9, period=20e-9, writes=[(111e-9, 2, 5)], reads=[(151e-9, 4)])
    lines = behavioural.host_file(host, 1e-6).splitlines()
    order = behavioural.HOST
    rows = [line.split() for line in lines[1:]]
    times = [float(row[0]) for row in rows]
    assert times == pytest.approx([0.0, 31e-9, 111e-9, 131e-9, 151e-9])
    state = {name: row[1:][k] for k, name in enumerate(order) for row in rows[2:3]}
    assert state["wr"] == "1s" and state["addr1"] == "1s" and state["addr0"] == "0s"
    assert state["wdata0"] == "1s" and state["wdata2"] == "1s" and state["wdata1"] == "0s"
    last = dict(zip(order, rows[-1][1:]))
    assert last["wr"] == "0s" and last["addr2"] == "1s" and last["rst_n"] == "1s"


def test_host_refuses_clashing_or_late_events():
    with pytest.raises(ValueError, match="same time"):
        behavioural.Host(writes=[(1e-6, 0, 1)], reads=[(1e-6, 3)]).events(2e-6)
    with pytest.raises(ValueError, match="past"):
        behavioural.Host(reads=[(3e-6, 3)]).events(2e-6)
    with pytest.raises(ValueError, match="fit"):
        behavioural.Host(writes=[(1e-6, 16, 1)]).events(2e-6)


def test_reference_pwl_steps_and_stop():
    text = behavioural.reference_pwl(200.0, [(10e-6, 204.0)], 20e-6)
    values = [float(x) for x in text[4:-1].split()]
    assert values == pytest.approx([0, 200, 10e-6, 200, 10e-6 + 1e-12, 204, 20e-6, 204, 20e-6 + 1e-12, 0])


# CLOSED LOOP

def test_loop_at_a_fixed_band_settles_at_the_static_offset(fit, tmp_path):
    loop = behavioural.Loop(offset=-20e-12)
    vctrl = fit.vctrl_for(9, 6e9)
    result = behavioural.run_loop(fit, loop, tmp_path, 1.5e-6, fixed={"band": 9}, phase_error=150e-12)
    times, errors = result["cycles"]
    assert errors[0] == pytest.approx(150e-12, abs=5e-12)
    assert np.mean(errors[-20:]) == pytest.approx(-20e-12, abs=5e-12)
    assert behavioural.lock_time(times, errors) < 1e-6
    t, v = result["vtune"]
    assert v[-1] == pytest.approx(vctrl, abs=5e-3)


@pytest.mark.parametrize("error, flagged", [(1e-9, 1), (-1e-9, 1), (100e-12, 0), (-100e-12, 0)])
def test_wide_flag_window_both_signs(fit, tmp_path, error, flagged):
    # pump off and the oscillator at exactly 30 fref, so the phase error stays where it starts
    loop = behavioural.Loop(offset=0.0)
    vctrl = fit.vctrl_for(9, 6e9)
    result = behavioural.run_loop(fit, loop, tmp_path, 0.2e-6, fixed={"band": 9, "cp_en": 0}, vctrl=vctrl,
                                  phase_error=error)
    _, errors = result["cycles"]
    assert np.mean(errors) == pytest.approx(error, abs=5e-12)
    assert behavioural.level_at(result["record"], "wide", 0.19e-6) == flagged


# BENCH HELPERS

def test_host_times_fall_mid_cycle_and_monitor_pairs_join_their_bytes():
    import logic
    assert logic.mid_cycle(30e-9, 200e6) == pytest.approx(31e-9)
    assert logic.mid_cycle(41.5e-9, 200e6) == pytest.approx(51e-9)
    result = {"reads": [(0.0, logic.MON_LO, 0xFF), (1.0, logic.MON_HI, 0x03),
                        (2.0, logic.MON_LO, 0x02), (3.0, logic.MON_HI, 0x04),
                        (4.0, logic.MON_HI, 0x05), (5.0, logic.STATUS, 1)]}
    assert logic.monitor_pairs(result) == [(0.0, 1023), (2.0, 1026)]


# SHORT BENCH

def coarse_frequency(code, vctrl):
    return 6.55e9 - 63e6 * code + 280e6 * (vctrl - 0.6)


@pytest.fixture
def fake_tuning(monkeypatch):
    import logic
    calls = []

    def sweep(header, netlist, defined, folder, code, points, steps, f_guess, state, tag=""):
        if code in state.get("broken", ()):
            raise spice.SimulationError(f"code {code} gave no tone")
        calls.append((code, tuple(points), steps, f_guess))
        return [(code, v, coarse_frequency(code, v), steps, 0.4) for v in points]

    state = {"frequency": 6.1e9}
    monkeypatch.setattr(logic.spice, "header", lambda corner: "* header\n")
    monkeypatch.setattr(logic.tuning, "netlist_text", lambda: ".subckt vco_core a b\n.ends\n")
    monkeypatch.setattr(logic.tuning, "settled_state", lambda corner, folder, header, netlist: state)
    monkeypatch.setattr(logic.tuning, "sweep", sweep)
    return logic, calls, state


def test_coarse_rows_sweep_every_code_at_both_ends_and_vmid(fake_tuning, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    logic, calls, _ = fake_tuning
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = logic.coarse_rows("tt", tmp_path, pool)
    assert len(rows) == 48
    assert {(code, vctrl) for code, vctrl, _, _ in rows} == {(code, v) for code in range(16) for v in (0.3, 0.6, 0.9)}
    assert {steps for _, _, _, steps in rows} == {50}
    # each run's time step from the settled frequency, higher codes lower
    guesses = {code: guess for code, _, _, guess in calls}
    assert guesses[7] == pytest.approx(6.1e9)
    assert guesses[0] == pytest.approx(6.52e9)
    assert guesses[15] == pytest.approx(5.62e9)
    read = logic.tuning_rows(tmp_path / "tuning.csv")
    assert [row[:2] for row in read] == [row[:2] for row in rows]
    assert np.array(read)[:, 2:] == pytest.approx(np.array(rows)[:, 2:])
    fit = model.OscillatorFit(rows)
    assert fit.frequency(15, 0.3) == pytest.approx(coarse_frequency(15, 0.3))
    assert fit.frequency(0, 0.75) == pytest.approx(coarse_frequency(0, 0.75), rel=1e-6)


def test_coarse_rows_fail_with_a_failed_sweep(fake_tuning, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    logic, _, state = fake_tuning
    state["broken"] = (9,)
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(spice.SimulationError, match="code 9"):
        logic.coarse_rows("tt", tmp_path, pool)
    assert not (tmp_path / "tuning.csv").exists()


@pytest.mark.parametrize("name", ["tuning_garbled.csv", "tuning_no_frequency.csv"])
def test_tuning_rows_refuse_a_garbled_file(name):
    import logic
    with pytest.raises(ValueError):
        logic.tuning_rows(ROOT / "tests" / "cases" / name)


def test_short_bench_runs_the_cold_start_and_held_off_cases(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    import logic
    ran = []
    monkeypatch.setattr(logic, "cold_start", lambda cases, *rest: ran.append("cold_start"))
    monkeypatch.setattr(logic, "held_off", lambda cases, *rest: ran.append("held_off"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic.run_short(logic.Cases(), None, None, None, None, 1.2, pool)
    assert sorted(ran) == ["cold_start", "held_off"]


def test_short_bench_refuses_a_sweep(monkeypatch):
    import logic
    monkeypatch.setattr(sys, "argv", ["logic.py", "--short", "--sweep", "grid"])
    with pytest.raises(SystemExit):
        logic.arguments()
    monkeypatch.setattr(sys, "argv", ["logic.py", "--short"])
    assert logic.arguments().short
