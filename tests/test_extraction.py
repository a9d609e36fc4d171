from pathlib import Path

import pytest

from krivo import extraction

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return {key: extraction.value(text) for key, _, text in
            (word.partition("=") for word in line.split() if "=" in word) if key in ("w", "ng", "as", "ad", "ps", "pd", "l")}


def test_parallel_fingers_merge_with_their_junctions():
    merged = devices(extraction.merge_parallel(CASE.read_text()))
    assert set(merged) == {"X0", "X3", "X4", "X5", "X6"}
    first = params(merged["X0"])
    assert first["w"] == pytest.approx(5e-6)
    assert first["ng"] == 3
    # X1 is drawn source first, so its as joins the drain side
    assert first["ad"] == pytest.approx(0.38e-12 + 0.20e-12 + 0.38e-12)
    assert first["as"] == pytest.approx(0.30e-12 + 0.10e-12 + 0.30e-12)
    assert first["pd"] == pytest.approx(2.38e-6 + 1.50e-6 + 2.38e-6)
    assert first["ps"] == pytest.approx(1.98e-6 + 1.00e-6 + 1.98e-6)
    assert merged["X0"].split()[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert "pre_layout=0" in merged["X0"]


def test_other_length_or_gate_stays_apart_and_passives_are_kept():
    text = extraction.merge_parallel(CASE.read_text())
    merged = devices(text)
    assert params(merged["X3"])["l"] == pytest.approx(0.5e-6)
    assert params(merged["X3"])["ng"] == 1
    assert merged["X4"].split()[2] == "h"
    assert "X5 d s cap_cmim l=4u w=4u" in text
    assert "Cw0 d s 1.5e-15" in text
    assert extraction.device_count(CASE.read_text()) == 5
    assert extraction.device_count(text) == 3


def test_order_of_fingers_does_not_change_the_sums():
    lines = CASE.read_text().splitlines()
    swapped = lines[:3] + [lines[4], lines[3]] + lines[5:]
    forward = params(devices(extraction.merge_parallel("\n".join(lines)))["X0"])
    backward = params(devices(extraction.merge_parallel("\n".join(swapped)))["X1"])
    # with X1 first the device is named source first, so the sides swap
    assert backward["w"] == pytest.approx(forward["w"])
    assert backward["as"] == pytest.approx(forward["ad"])
    assert backward["ad"] == pytest.approx(forward["as"])


def test_values_and_garbled_lines():
    assert extraction.value("0.38p") == pytest.approx(0.38e-12)
    assert extraction.value("2u") == pytest.approx(2e-6)
    assert extraction.value("1.5e-15") == pytest.approx(1.5e-15)
    assert extraction.value("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        extraction.value("1x")
    with pytest.raises(ValueError):
        extraction.merge_parallel("X0 d g s b sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(ValueError):
        extraction.merge_parallel("X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u extra\n")
    with pytest.raises(ValueError):
        extraction.merge_parallel("X0 d g s sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u\n")
    with pytest.raises(ValueError):
        extraction.merge_parallel("X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2q l=0.13u\n")


NAMES_EXTRACTED = Path(__file__).parent / "cases" / "extracted_names.spice"
NAMES_SCHEMATIC = Path(__file__).parent / "cases" / "schematic_names.sp"


def test_devices_take_schematic_names_and_segments_follow_the_string():
    renamed = extraction.schematic_names(NAMES_EXTRACTED.read_text(), NAMES_SCHEMATIC.read_text(), "cell")
    names = {line.split()[0]: line.split()[1:4] for line in renamed.splitlines() if line.lower().startswith("x")}
    assert set(names) == {"xm1", "xc1", "xr1", "xr1_2", "xr1_3"}
    # the string runs between c and g through net_4 and net_5, each segment sharing a net with the next
    first, middle, last = (set(names[name][:2]) for name in ("xr1", "xr1_2", "xr1_3"))
    assert middle == {"net_4", "net_5"}
    assert first & middle and middle & last
    assert (first | last) - middle == {"c", "g"}
    assert "Cw0 a net_4 1e-15" in renamed


def test_unmatched_devices_fail():
    extracted = NAMES_EXTRACTED.read_text()
    schematic = NAMES_SCHEMATIC.read_text()
    with pytest.raises(ValueError, match="not found"):
        extraction.schematic_names(extracted, schematic.replace(".ends", "xc2 a b cap_cmim w=2u l=2u\n.ends"), "cell")
    with pytest.raises(ValueError, match="no schematic device"):
        extraction.schematic_names(extracted.replace("X3 a c", "X3 a b"), schematic, "cell")
    with pytest.raises(ValueError, match="breaks"):
        extraction.schematic_names(extracted.replace("X9 net_4 net_5", "X9 net_6 net_5"), schematic, "cell")
    with pytest.raises(ValueError, match="no .subckt"):
        extraction.schematic_names(extracted, schematic, "other")


def test_parallel_units_take_the_names_in_schematic_order():
    schematic = NAMES_SCHEMATIC.read_text().replace(
        "xc1 c a cap_cmim w=4u l=4u\n", "xc1 c a cap_cmim w=4u l=4u\nxc2 c a cap_cmim w=4u l=4u\nxc3 a c cap_cmim w=4u l=4u\n")
    extracted = NAMES_EXTRACTED.read_text().replace(
        "X3 a c cap_cmim l=4u w=4u\n", "X3 a c cap_cmim l=4u w=4u\nX12 c a cap_cmim l=4u w=4u\nX4 a c cap_cmim l=4u w=4u\n")
    renamed = extraction.schematic_names(extracted, schematic, "cell")
    units = [line.split()[0] for line in renamed.splitlines() if "cap_cmim" in line]
    assert units == ["xc1", "xc2", "xc3"]
    # one unit fewer in the layout leaves the last name unmatched
    with pytest.raises(ValueError, match="not found.*xc3"):
        extraction.schematic_names(extracted.replace("X4 a c cap_cmim l=4u w=4u\n", ""), schematic, "cell")
    # one more in the layout has no name left
    with pytest.raises(ValueError, match="no schematic device"):
        extraction.schematic_names(extracted.replace("X4 a c", "X4 a c cap_cmim l=4u w=4u\nX5 a c"), schematic, "cell")


def test_merging_leaves_parallel_capacitor_units_apart():
    text = "X1 vtg vss cap_cmim l=57.4u w=57.4u\nX2 vtg vss cap_cmim l=57.4u w=57.4u\n"
    assert extraction.merge_parallel(text) == text
