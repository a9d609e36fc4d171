import multiprocessing
import os
import time
from pathlib import Path

import pytest

from krivo import spice, store


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    monkeypatch.setattr(store, "_version", "ngspice-test")


def counting(log, value):
    def compute():
        with open(log, "a") as handle:
            handle.write("run\n")
        return {"value": value}
    return compute


def runs(log):
    return len(Path(log).read_text().splitlines()) if Path(log).exists() else 0


def test_same_key_is_simulated_once(tmp_path):
    log = tmp_path / "log"
    first = store.shared("tuning", ["tt"], ["* header\n", "* netlist\n"], counting(log, 1.5), tmp_path / "s")
    second = store.shared("tuning", ["tt"], ["* header\n", "* netlist\n"], counting(log, 99.0), tmp_path / "s")
    assert first == second == {"value": 1.5}
    assert runs(log) == 1


@pytest.mark.parametrize("name, arguments, texts", [
    ("vco_noise", ["tt"], ["* header\n", "* netlist\n"]),
    ("tuning", ["ss"], ["* header\n", "* netlist\n"]),
    ("tuning", ["tt"], ["* header\n.option seed=3\n", "* netlist\n"]),
    ("tuning", ["tt"], ["* header\n", "* netlist\nr1 a b 2k\n"]),
])
def test_any_change_of_what_decides_it_simulates_again(tmp_path, name, arguments, texts):
    log = tmp_path / "log"
    store.shared("tuning", ["tt"], ["* header\n", "* netlist\n"], counting(log, 1.0), tmp_path / "s")
    assert store.shared(name, arguments, texts, counting(log, 2.0), tmp_path / "s") == {"value": 2.0}
    assert runs(log) == 2


def test_an_included_file_that_changes_gives_a_new_key(tmp_path):
    model = tmp_path / "coil.sp"
    model.write_text("* coil\n")
    text = f'.include "{model}"\n'
    before = store.key("tuning", ["tt"], [text])
    os.utime(model, ns=(1, 2))
    assert store.key("tuning", ["tt"], [text]) != before


def test_a_missing_included_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not there"):
        store.key("tuning", ["tt"], [f".lib {tmp_path / 'nokit.lib'} mos_tt\n"])


def test_a_garbled_result_fails(tmp_path):
    place = tmp_path / "s"
    store.shared("tuning", ["tt"], ["* h\n"], counting(tmp_path / "log", 1.0), place)
    [path] = place.glob("tuning-*.pickle")
    path.write_bytes(b"not a pickle")
    with pytest.raises(spice.SimulationError, match="cannot be read back"):
        store.shared("tuning", ["tt"], ["* h\n"], counting(tmp_path / "log", 1.0), place)


def test_a_failed_measurement_stores_nothing(tmp_path):
    def failing():
        raise spice.SimulationError("no tone")
    with pytest.raises(spice.SimulationError, match="no tone"):
        store.shared("tuning", ["tt"], ["* h\n"], failing, tmp_path / "s")
    assert not list((tmp_path / "s").glob("*.pickle"))
    assert store.shared("tuning", ["tt"], ["* h\n"], counting(tmp_path / "log", 3.0), tmp_path / "s") == {"value": 3.0}


def slow_caller(place, log, value, queue):
    store._version = "ngspice-test"

    def compute():
        with open(log, "a") as handle:
            handle.write("run\n")
        time.sleep(1.0)
        return {"value": value}
    queue.put(store.shared("tuning", ["tt"], ["* h\n"], compute, place)["value"])


def test_callers_at_once_wait_for_one_simulation(tmp_path):
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    callers = [context.Process(target=slow_caller, args=(tmp_path / "s", tmp_path / "log", value, queue))
               for value in (1.0, 2.0, 3.0)]
    for caller in callers:
        caller.start()
    for caller in callers:
        caller.join(30)
    values = [queue.get(timeout=5) for _ in callers]
    assert runs(tmp_path / "log") == 1
    assert len(set(values)) == 1


NETLIST = """* cells
.subckt alpha a b
r1 a b 1k
.ends alpha
* between
.SUBCKT beta a b vss
c1 a vss 1p
.ENDS beta
"""


def test_subcircuits_keeps_the_named_blocks_in_the_given_order():
    text = spice.subcircuits(NETLIST, ["beta", "alpha"])
    assert text == ".SUBCKT beta a b vss\nc1 a vss 1p\n.ENDS beta\n.subckt alpha a b\nr1 a b 1k\n.ends alpha\n"
    assert spice.subcircuits(NETLIST, ["alpha"]) == ".subckt alpha a b\nr1 a b 1k\n.ends alpha\n"


def test_subcircuits_fails_on_a_missing_or_doubled_cell():
    with pytest.raises(spice.SimulationError, match="no subcircuit gamma"):
        spice.subcircuits(NETLIST, ["alpha", "gamma"])
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.subcircuits(NETLIST + NETLIST, ["alpha"])


def test_a_copy_of_the_project_elsewhere_gives_the_same_key(tmp_path):
    keys = []
    for place in ("main", "copy"):
        root = tmp_path / place
        for folder in store.CODE_FOLDERS:
            (root / folder).mkdir(parents=True)
            (root / folder / "bench.py").write_text("STEP = 1\n")
        (root / "circuits").mkdir()
        (root / "circuits" / "coil.sp").write_text("* coil\n")
        header = f'.include "{root / "circuits" / "coil.sp"}"\n'
        keys.append(store.key("tuning", ["tt"], [header], root))
    assert keys[0] == keys[1]
    (tmp_path / "copy" / "circuits" / "coil.sp").write_text("* coil\nl1 a b 1n\n")
    header = f'.include "{tmp_path / "copy" / "circuits" / "coil.sp"}"\n'
    assert store.key("tuning", ["tt"], [header], tmp_path / "copy") != keys[0]
