import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import reset  # noqa: E402
from krivo import spice  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "krivo_logic_tb.sv"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "logic_lock_ignores_wide.patch"

UNIT_CASES = ["cold_start_mid_band", "band_edge", "code_0", "code_0_from_above", "code_15",
              "two_counts_off", "three_counts_off_beyond_reach", "impossible_reference_high",
              "impossible_reference_low", "feedback_stopped_in_search",
              "feedback_stopped_after_lock", "reference_stopped_after_lock", "aligned_clocks", "alternating_capture",
              "pinned_one_percent_high", "pinned_tenth_percent_low", "true_lock_held",
              "band_grid_sweep", "reference_sweep", "monitor_read_across_update", "registers"]


def run_unit_bench(sources, folder):
    compiled = folder / "unit.vvp"
    command = ["iverilog", "-g2012", "-s", "krivo_logic_tb", "-o", str(compiled), str(BENCH)]
    subprocess.run(command + [str(source) for source in sources], check=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                          timeout=300, cwd=folder)


# UNIT BENCH
def test_unit_bench_passes_every_case(tmp_path):
    result = run_unit_bench(RTL, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    passed = re.findall(r"^PASS (\S+)$", result.stdout, re.MULTILINE)
    assert passed == UNIT_CASES
    assert "failures = 0" in result.stdout


def test_unit_bench_fails_on_the_logic_fault(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with open(FAULT) as patch_text:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch_text, cwd=copy, check=True)
    result = run_unit_bench(sorted((copy / "rtl").glob("*.sv")), tmp_path)
    assert result.returncode != 0
    assert "FAIL three_counts_off_beyond_reach" in result.stdout


def test_rtl_synthesises_without_latches(tmp_path):
    script = "read_slang {} --top krivo_logic; synth -top krivo_logic; stat".format(
        " ".join(str(source) for source in RTL))
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert not re.search(r"\$_DLATCH|\$dlatch", result.stdout)
    assert re.search(r"\$_DFF", result.stdout)


# RESET TEST
def log_line(edge, **unknown):
    values = []
    for name, width in reset.OUTPUTS:
        values.append(unknown.get(name, "0" * width))
    return f"edge {edge} " + " ".join(values)


def test_count_unknowns_names_the_output():
    lines = [log_line(0), log_line(1, band="1x00"), log_line(2, band="zzzz", rdata="0000000x"),
             log_line(3), "done 4"]
    unknown = reset.count_unknowns("\n".join(lines), 4)
    assert unknown["band"] == 2 and unknown["rdata"] == 1
    assert sum(unknown.values()) == 3


def test_count_unknowns_rejects_garbled_and_truncated_logs():
    good = [log_line(0), log_line(1), "done 2"]
    assert sum(reset.count_unknowns("\n".join(good), 2).values()) == 0
    with pytest.raises(ValueError):
        reset.count_unknowns("\n".join(good[:2]), 2)
    with pytest.raises(ValueError):
        reset.count_unknowns("\n".join([log_line(0), "done 1"]), 2)
    with pytest.raises(ValueError):
        reset.count_unknowns("\n".join([log_line(0), log_line(2), "done 2"]), 2)
    with pytest.raises(ValueError):
        reset.count_unknowns("\n".join([log_line(0), log_line(1)[:-3], "done 2"]), 2)
    with pytest.raises(ValueError):
        reset.count_unknowns("\n".join([log_line(0), log_line(1).replace("edge 1 0", "edge 1 q"),
                                        "done 2"]), 2)
    with pytest.raises(ValueError):
        reset.count_unknowns("", 2)


def test_reset_test_passes_the_rtl(tmp_path):
    figures, _ = reset.measure(RTL, "krivo_logic", tmp_path, cycles=400)
    assert figures["unknown_outputs"] == 0
    assert figures["edges_checked"] == 2 * (reset.RESET_CYCLES + 400)


def test_reset_test_counts_a_planted_unknown(tmp_path):
    figures, unknown = reset.measure([CASES / "unreset_flop.sv"], "unreset_flop", tmp_path,
                                     cycles=50)
    assert figures["unknown_outputs"] == 1
    assert unknown["error"] == 2 * (reset.RESET_CYCLES + 50)


def test_reset_test_fails_when_the_logic_does_not_compile(tmp_path):
    with pytest.raises(spice.SimulationError):
        reset.measure([CASES / "syntax_error.sv"], "syntax_error", tmp_path, cycles=10)


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(spice.SimulationError):
        reset.measure(RTL, "krivo_logic", tmp_path, cycles=10)
