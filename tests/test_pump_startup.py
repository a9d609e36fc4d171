import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import pump_startup  # noqa: E402
from krivo import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = 704e-6
OPERATING = 700e-6
EN = pump_startup.EN_RISE


def rise(tau, t=None):
    t = np.linspace(0, 2e-6, 200001) if t is None else t
    return t, np.where(t > EN, OPERATING * (1 - np.exp(-(t - EN) / tau)), 0.0)


# SETTLE TIME

def test_settle_of_an_exponential_from_en():
    # Within 1 % from tau ln 100 after en
    t, current = rise(100e-9)
    assert pump_startup.settle(t, current, OPERATING, NOMINAL) == pytest.approx(100e-9 * np.log(100), abs=20e-12)
    t, current = rise(200e-9)
    assert pump_startup.settle(t, current, OPERATING, NOMINAL) == pytest.approx(200e-9 * np.log(100), abs=20e-12)


def test_settle_after_an_overshoot():
    t = np.arange(0, 1e-6, 1e-9)
    current = np.where(t > EN, OPERATING, 0.0)
    current[(t > 300e-9) & (t < 400e-9)] = 1.05 * OPERATING
    assert pump_startup.settle(t, current, OPERATING, NOMINAL) == pytest.approx(400e-9 - EN, abs=1e-12)


def test_settle_refuses_a_dip_just_outside_the_band():
    t, current = rise(50e-9)
    late = t > 1.5e-6
    dipped = current.copy()
    dipped[late] = 0.985 * OPERATING
    assert pump_startup.settle(t, dipped, OPERATING, NOMINAL) is None
    dipped[late] = 0.995 * OPERATING
    assert pump_startup.settle(t, dipped, OPERATING, NOMINAL) == pytest.approx(50e-9 * np.log(100), abs=20e-12)


def test_settle_of_a_pump_left_at_zero():
    t, _ = rise(100e-9)
    assert pump_startup.settle(t, np.full(t.shape, 30e-9), OPERATING, NOMINAL) is None


def test_settle_of_a_current_of_the_wrong_sign():
    t, current = rise(100e-9)
    assert pump_startup.settle(t, -current, OPERATING, NOMINAL) is None


@pytest.mark.parametrize("operating", [0.0, 30e-9, -OPERATING, 0.4 * NOMINAL, np.nan])
def test_settle_refuses_an_operating_point_without_current(operating):
    t, current = rise(100e-9)
    with pytest.raises(ValueError):
        pump_startup.settle(t, current, operating, NOMINAL)


def test_settle_refuses_a_current_before_en():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        pump_startup.settle(t, np.full(t.shape, OPERATING), OPERATING, NOMINAL)


def test_settle_refuses_a_record_that_starts_after_en():
    t, current = rise(100e-9, np.arange(30e-9, 1e-6, 1e-9))
    with pytest.raises(ValueError):
        pump_startup.settle(t, current, OPERATING, NOMINAL)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_settle_refuses_a_garbled_trace(garble):
    t, current = rise(100e-9, np.arange(0, 1e-6, 1e-9))
    if garble == "nan":
        current[500] = np.nan
    elif garble == "short":
        current = current[:-1]
    else:
        t[[400, 401]] = t[[401, 400]]
    with pytest.raises(ValueError):
        pump_startup.settle(t, current, OPERATING, NOMINAL)


# VERDICT

@pytest.mark.parametrize("settles", [{"tt": 300e-9, "ss_cold": 1.1e-6}, {"ss_cold": 1.1e-6, "tt": 300e-9}])
def test_verdict_takes_the_slowest_corner_in_either_order(settles):
    assert pump_startup.verdict(settles, 1.28e-6) == (pytest.approx(1.1e-6), True)
    assert pump_startup.verdict(settles, 1.0e-6) == (pytest.approx(1.1e-6), False)


@pytest.mark.parametrize("settles", [{"tt": 300e-9, "ff": None}, {"ff": None, "tt": 300e-9}])
def test_verdict_fails_a_corner_that_never_settled(settles):
    slowest, passed = pump_startup.verdict(settles, 1.28e-6)
    assert slowest == np.inf and not passed


@pytest.mark.parametrize("settles", [{}, {"tt": np.nan}, {"tt": -1e-9}])
def test_verdict_refuses_bad_input(settles):
    with pytest.raises(ValueError):
        pump_startup.verdict(settles, 1.28e-6)


# BENCH

def fake_run(case, log):
    def run(deck, folder, name):
        if case:
            shutil.copy(CASES / case, Path(folder) / f"{name}.txt")
        return log
    return run


def bench(monkeypatch, tmp_path, case, log="operating = 7.0e-04\n"):
    monkeypatch.setattr(pump_startup.spice, "spiceinit", lambda folder: {})
    monkeypatch.setattr(pump_startup.spice, "run", fake_run(case, log))
    monkeypatch.setattr(pump_startup, "deck", lambda corner: corner)
    monkeypatch.setattr(sys, "argv", ["pump_startup.py", "--corners", "tt", "ff", "--folder", str(tmp_path)])
    pump_startup.main()


def test_bench_prints_each_corner(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, "pump_startup_settled.txt")
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    # 10 ns samples, and tau ln 100 is 460.5 ns
    assert figures["settle_ns_tt"] == pytest.approx(470, abs=1e-6)
    assert figures["settle_ns_ff"] == pytest.approx(470, abs=1e-6)
    assert figures["settle_ns_slowest"] == pytest.approx(470, abs=1e-6)
    assert figures["icp_ua_tt"] == pytest.approx(700)
    assert figures["startup_ok"] == 1


def test_bench_fails_a_pump_that_stays_off(monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError, match="tt, ff"):
        bench(monkeypatch, tmp_path, "pump_startup_stuck.txt")
    out = capsys.readouterr().out
    assert "startup_ok = 0" in out and "settle_ns" not in out


@pytest.mark.parametrize("case, log", [
    ("pump_startup_garbled.txt", "operating = 7.0e-04\n"),
    (None, "operating = 7.0e-04\n"),
    ("pump_startup_settled.txt", "Note: no operating point printed\n"),
])
def test_bench_fails_when_it_cannot_read_a_run(monkeypatch, tmp_path, case, log):
    with pytest.raises(spice.SimulationError):
        bench(monkeypatch, tmp_path, case, log)


def test_deck_refuses_an_unknown_corner():
    with pytest.raises(spice.SimulationError):
        pump_startup.deck("nokit")
