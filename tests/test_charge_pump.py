import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import charge_pump  # noqa: E402

ICP = 640e-6


def line(errors, gain, offset=0.0):
    return list(errors), [gain * ICP * error + offset for error in errors]


# GAIN

def test_gain_of_a_line_with_an_offset():
    errors, charges = line([-10e-12, 10e-12], 0.9, offset=7.4e-15)
    assert charge_pump.gain(errors, charges, ICP) == pytest.approx(0.9, rel=1e-9)


def test_gain_fits_more_points_in_any_order():
    errors, charges = line([10e-12, -60e-12, 0.0, -10e-12], 0.8, offset=-3e-15)
    assert charge_pump.gain(errors, charges, ICP) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("errors, charges, icp", [
    ([10e-12], [1e-15], ICP),
    ([-10e-12, 10e-12], [1e-15], ICP),
    ([-10e-12, 10e-12], [1e-15, np.nan], ICP),
    ([10e-12, 10e-12], [1e-15, 2e-15], ICP),
    ([-10e-12, 10e-12], [-1e-15, 1e-15], 0.0),
    ([-10e-12, 10e-12], [-1e-15, 1e-15], np.inf),
])
def test_gain_refuses_bad_input(errors, charges, icp):
    with pytest.raises(ValueError):
        charge_pump.gain(errors, charges, icp)


# FREE OVER HELD

def test_free_over_held_at_each_level():
    free = {"0p3": line([-10e-12, 10e-12], 0.85), "vmid": line([-10e-12, 10e-12], 0.9, 7e-15)}
    held = {"0p3": line([-10e-12, 10e-12], 0.9), "vmid": line([-10e-12, 10e-12], 0.9)}
    figures = charge_pump.gain_figures(free, held, ICP)
    assert figures["free_gain_0p3"] == pytest.approx(0.85, rel=1e-9)
    assert figures["held_gain_0p3"] == pytest.approx(0.9, rel=1e-9)
    assert figures["free_over_held_0p3"] == pytest.approx(0.85 / 0.9, rel=1e-9)
    assert figures["free_over_held_vmid"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("low", ["0p3", "0p9"])
def test_free_over_held_min_takes_the_worst_level(low):
    ratios = {"0p3": 0.95, "vmid": 0.97, "0p9": 0.95}
    ratios[low] = 0.7
    free = {tag: line([-10e-12, 10e-12], 0.9 * ratio) for tag, ratio in ratios.items()}
    held = {tag: line([-10e-12, 10e-12], 0.9) for tag in ratios}
    assert charge_pump.gain_figures(free, held, ICP)["free_over_held_min"] == pytest.approx(0.7, rel=1e-9)


def test_free_over_held_refuses_missing_levels_or_a_dead_held_gain():
    free = {"0p3": line([-10e-12, 10e-12], 0.9), "0p9": line([-10e-12, 10e-12], 0.9)}
    with pytest.raises(ValueError):
        charge_pump.gain_figures(free, {"0p3": line([-10e-12, 10e-12], 0.9)}, ICP)
    with pytest.raises(ValueError):
        charge_pump.gain_figures({}, {}, ICP)
    with pytest.raises(ValueError):
        charge_pump.gain_figures(free, {"0p3": line([-10e-12, 10e-12], 0.9), "0p9": line([-10e-12, 10e-12], 0.0)},
                                 ICP)
    with pytest.raises(ValueError):
        charge_pump.gain_figures(free, {"0p3": line([-10e-12, 10e-12], 0.9), "0p9": ([-10e-12], [1e-15])}, ICP)
