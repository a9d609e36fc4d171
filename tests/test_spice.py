import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import spice  # noqa: E402

RC = """* rc step
vin in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran vend find v(out) at=5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(in) v(out)
.endc
.end
"""


def test_run_reads_measures_and_table(tmp_path):
    log = spice.run(RC, tmp_path, "rc")
    values = spice.measures(log)
    assert values["vend"] == pytest.approx(1 - np.exp(-5), rel=1e-3)
    assert values["delay"] == pytest.approx(np.log(2) * 1e-9, rel=2e-2)
    table = spice.read_table(tmp_path / "rc.dat")
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert table["v(out)"][-1] == pytest.approx(values["vend"], rel=1e-3)


def test_run_records_its_own_cpu(tmp_path):
    import resource

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    before = children()
    spice.run(RC.replace("tran 10p 5n", "tran 1p 50n"), tmp_path, "rc")
    spent = children() - before
    recorded = float((tmp_path / "rc.cpu").read_text())
    assert spent > 0
    assert recorded == pytest.approx(spent, abs=0.02)


@pytest.mark.parametrize("line", ["r2 out 0 nomodel_r w=1u", "x1 out 0 nokit_cap"])
def test_run_fails_on_a_bad_deck(tmp_path, line):
    with pytest.raises(spice.SimulationError):
        spice.run(RC.replace("c1 out 0 1p", f"c1 out 0 1p\n{line}"), tmp_path, "bad")


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "empty.dat")
    (tmp_path / "short.dat").write_text("time v(a) v(b)\n0 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "short.dat")
    (tmp_path / "text.dat").write_text("time v(a)\n0 one\n1e-9 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "text.dat")


def test_header_names_the_corner_and_refuses_another_kit():
    text = spice.header("ss")
    assert "mos_ss" in text and "res_wcs" in text and ".temp 125" in text and "vdd=1.14" in text
    assert "mos_ff" in spice.header("ff") and ".temp -40" in spice.header("ff")
    assert ".temp -40" in spice.header("tt", vdd=1.26, temp=-40)
    with pytest.raises(spice.SimulationError):
        spice.header("nokit")


def test_measures_skip_failed_lines():
    log = "vend = 9.99e-01\ndelay = failed\nvmax                =  1.2e+00 at= 3e-9\n"
    assert spice.measures(log) == {"vend": 0.999, "vmax": 1.2}


def test_read_table_refuses_too_few_columns(tmp_path):
    (tmp_path / "columns.dat").write_text("time v(a) v(b)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "columns.dat")
