import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def test_figures_are_read_from_name_equals_number_lines():
    text = "loop: a remark = 3\nduty_pct = 49.75\nswing_mv = 1.2e+02\nwide_lead_1ns = 1\nbad = nan-ish\n"
    assert crossings.figures_of(text) == {"duty_pct": 49.75, "swing_mv": 120.0, "wide_lead_1ns": 1.0}


def test_bounds_catch_a_figure_on_either_side_and_a_missing_one():
    assert crossings.judged(50.0, (47, 53)) == ""
    assert crossings.judged(46.9, (47, 53)) == "miss"
    assert crossings.judged(53.1, (47, 53)) == "miss"
    assert crossings.judged(0.0, (1, None)) == "miss"
    assert crossings.judged(1.0, (None, 0)) == "miss"
    assert crossings.judged(None, (None, None)) == "missing"
