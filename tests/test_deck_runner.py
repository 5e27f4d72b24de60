# ----------------------------------------------------------------------------
# test_deck_runner.py    deck CPU and shared files under threads
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import ngspice      # noqa: E402

# stands in for ngspice: burns user time, then prints to both streams
BUSY = """#!{python}
import sys
total = 0
for value in range(3_000_000):
    total += value
print("done", sys.argv[-1])
print("note", file=sys.stderr)
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(BUSY.format(python=sys.executable))
    program.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def test_each_deck_counts_its_own_cpu(signoff):
    def deck(name):
        with ngspice.metered() as meter:
            text = ngspice.run(name, "r1 a 0 1k", "op")
        return text, meter.seconds

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        results = list(pool.map(deck, ["first", "second", "third"]))
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    assert [text.split("\n")[:2] for text, _ in results] == [
        ["done first.spice", "note"], ["done second.spice", "note"], ["done third.spice", "note"]]
    assert all(seconds > 0.05 for _, seconds in results)
    assert sum(seconds for _, seconds in results) == pytest.approx(children, abs=0.01)


def test_meters_nest_and_close(signoff):
    with ngspice.metered() as outer:
        ngspice.run("first", "r1 a 0 1k", "op")
        with ngspice.metered() as inner:
            ngspice.run("second", "r1 a 0 1k", "op")
    ngspice.run("third", "r1 a 0 1k", "op")
    assert 0 < inner.seconds < outer.seconds


def test_shared_files_keep_their_text(signoff):
    first = ngspice.netlist()
    stamp = first.stat().st_mtime_ns
    assert ngspice.netlist() == first and first.stat().st_mtime_ns == stamp
    pump = ngspice.kit_cells(["sky130_fd_sc_hd__inv_1"], signoff)
    clock = ngspice.kit_cells(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"], signoff)
    assert pump != clock
    assert "inv_1" in pump.read_text() and "buf_1" not in pump.read_text()
    assert not list(signoff.glob(".*.spice.*"))


# decks side by side

def sleeper(seconds, value, failure=None):
    def work():
        time.sleep(seconds)
        if failure:
            raise failure
        return value
    return work


@pytest.mark.parametrize("jobs", [1, 3])
def test_side_by_side_keeps_the_listed_order(jobs):
    tasks = [("ring", sleeper(0.06, 1)), ("pump", sleeper(0.0, 2)), ("vtoi", sleeper(0.03, 3)),
             ("pump", sleeper(0.0, 4))]
    results, spent = ngspice.side_by_side(tasks, jobs)
    assert results == [1, 2, 3, 4]
    assert list(spent) == ["ring", "pump", "vtoi"]


def test_side_by_side_raises_the_first_failure_listed():
    tasks = [("vtoi", sleeper(0.05, 1, ValueError("first"))),
             ("pump", sleeper(0.0, 2, ngspice.SimulationError("second"))),
             ("filter", sleeper(0.0, 3))]
    for jobs in (1, 3):
        with pytest.raises(ValueError, match="first"):
            ngspice.side_by_side(tasks, jobs)
