import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_slack_of_each_corner():
    slacks = flow.corner_slacks(flow.sections(case("flow_corners.txt")))
    assert slacks == {"slow": {"setup": 7.7291, "hold": 0.2579},
                      "fast": {"setup": 9.1032, "hold": 0.1093}}


@pytest.mark.parametrize("name, setup_corner, hold_corner", [
    ("flow_corners.txt", "slow", "fast"),
    ("flow_corners_swapped.txt", "fast", "slow"),
])
def test_worst_slack_in_both_orders(name, setup_corner, hold_corner):
    slacks = flow.corner_slacks(flow.sections(case(name)))
    assert flow.worst(slacks, "setup") == (7.7291, setup_corner)
    assert flow.worst(slacks, "hold") == (0.1093, hold_corner)


def test_negative_slack_reads_negative():
    slacks = flow.corner_slacks(flow.sections(case("flow_corners_negative.txt")))
    assert flow.worst(slacks, "setup") == (-0.2345, "slow")
    assert flow.worst(slacks, "hold") == (-0.0310, "fast")


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="slack section"):
        flow.corner_slacks(flow.sections(case("flow_corners_garbled.txt")))


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="slack fast"):
        flow.corner_slacks(flow.sections(case("flow_corners_no_fast.txt")))


def test_corner_without_hold_fails():
    with pytest.raises(ValueError, match="no hold slack"):
        flow.worst_slacks(["worst slack max 1.5"])


def test_unconstrained_corner_fails():
    with pytest.raises(ValueError, match="no path is constrained"):
        flow.worst_slacks(["worst slack max 100000000000000001988462483865600.0000",
                           "worst slack min 0.1000"])


def test_other_report_fails():
    with pytest.raises(ValueError, match="not a corner report"):
        flow.sections(case("flow_route.txt"))
    with pytest.raises(ValueError, match="not a corner report"):
        flow.sections("")


# POWER
def test_total_power():
    found = flow.sections(case("flow_corners.txt"))
    assert flow.total_power_w(flow.section(found, "power typ")) == pytest.approx(9.8628e-4, rel=1e-9)


def test_power_without_total_fails():
    found = flow.sections(case("flow_corners_no_total.txt"))
    with pytest.raises(ValueError, match="Total"):
        flow.total_power_w(flow.section(found, "power typ"))


def test_power_columns_must_add_up():
    lines = ["Group                  Internal  Switching    Leakage      Total",
             "Total                  7.2e-04   1.5e-04   2.7e-07   8.7e-03 100.0%"]
    with pytest.raises(ValueError, match="add up"):
        flow.total_power_w(lines)


# CELLS
def test_cell_figures():
    found = flow.sections(case("flow_corners.txt"))
    assert flow.cell_figures(flow.section(found, "cells")) == {
        "core_area_um2": 36288.0, "cell_area_um2": 19377.792, "cell_count": 1269, "flop_count": 183}


def test_missing_flop_count_fails():
    with pytest.raises(ValueError, match="flop_count"):
        flow.cell_figures(["core area 10.0 um^2", "cell area 5.0 um^2", "cells 3"])


# ROUTE
def test_route_violations_after_last_iteration():
    assert flow.route_violations(case("flow_route.txt")) == 0


def test_route_violations_left():
    assert flow.route_violations(case("flow_route_left.txt")) == 3


def test_unfinished_route_fails():
    with pytest.raises(ValueError, match="end of routing"):
        flow.route_violations(case("flow_route_unfinished.txt"))


# DERATE
def test_derates_as_written():
    assert flow.derates(case("flow_final_sdc.txt")) == (0.95, 1.05)


def test_missing_late_derate_fails():
    text = "\n".join(line for line in case("flow_final_sdc.txt").splitlines() if "-late" not in line)
    with pytest.raises(ValueError, match="early or a late"):
        flow.derates(text)


def test_flow_output_must_exist(tmp_path):
    with pytest.raises(ValueError, match="missing flow output"):
        flow.measure(tmp_path)


# WHOLE READ
def flow_folder(root, corners="flow_corners.txt", sdc=None):
    for folder, name, text in (("reports", "6_krivo_corners.rpt", case(corners)),
                               ("results", "6_final.sdc", sdc or case("flow_final_sdc.txt")),
                               ("logs", "5_2_route.log", case("flow_route.txt"))):
        (root / folder).mkdir(exist_ok=True)
        (root / folder / name).write_text(text)
    return root


def test_measure_reads_every_report(tmp_path):
    figures, setup_corner, hold_corner = flow.measure(flow_folder(tmp_path))
    assert (setup_corner, hold_corner) == ("slow", "fast")
    assert figures["setup_slack_ns"] == 7.7291
    assert figures["hold_slack_ns"] == 0.1093
    assert figures["route_violations"] == 0
    assert figures["logic_power_mw"] == pytest.approx(0.98628, rel=1e-9)
    assert figures["flop_count"] == 183


def test_weaker_derate_fails(tmp_path):
    sdc = case("flow_final_sdc.txt").replace("-late 1.0500", "-late 1.0200")
    with pytest.raises(ValueError, match="derates"):
        flow.measure(flow_folder(tmp_path, sdc=sdc))
