import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
from krivo import spice  # noqa: E402

NETLIST = """* cells
.subckt pfd ref fb up dn vdd vss
x1 up ref vdd vss inv
.ends pfd
.subckt pfd_wide a b
r1 a b 1k
.ends
.subckt bias en vmid vdd vss
r1 vdd vmid 10k
.ends bias
"""


def test_strip_subcircuit_removes_only_that_block():
    text = loop.strip_subcircuit(NETLIST, "pfd")
    assert ".subckt pfd " not in text and "x1 up ref" not in text
    assert ".subckt pfd_wide a b" in text and ".subckt bias" in text


def test_strip_subcircuit_refuses_a_missing_block():
    with pytest.raises(spice.SimulationError):
        loop.strip_subcircuit(NETLIST, "charge_pump")


def test_phase_record_sign_and_count():
    ref = np.arange(10) * 5e-9 + 1e-9
    lag = ref + np.linspace(100e-12, 10e-12, 10)
    times, errors = loop.phase_record({"ref": ref, "fb": lag})
    assert len(errors) == 10 and errors[0] == pytest.approx(100e-12) and errors[-1] == pytest.approx(10e-12)
    _, errors = loop.phase_record({"ref": lag, "fb": ref})
    assert errors[0] == pytest.approx(-100e-12)
