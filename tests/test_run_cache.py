# ----------------------------------------------------------------------------
# test_run_cache.py    the run cache's hash of a deck and what it reaches
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice                      # noqa: E402

NETLIST = """* The cells of bench one
.subckt ring a b
xinv a b inverter
.ends
.subckt inverter a b
xm1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt loop_filter v
c2 v 0 1.38p
.ends
"""
LEVEL = """.subckt top a
xring a b ring
.ends
"""


def key(circuit="xtop n top", netlist=NETLIST, level=LEVEL, control="tran 1p 1n"):
    return ngspice.fingerprint(circuit, control, netlist, ["* header\n.temp 27", level])


def test_same_deck_same_key():
    assert key() == key()


def test_comment_of_the_netlist_does_not_count():
    assert key(netlist=NETLIST.replace("bench one", "bench two")) == key()


def test_cell_not_reached_does_not_count():
    assert key(netlist=NETLIST.replace("1.38p", "13.8p")) == key()


def test_cell_reached_through_a_level_counts():
    assert key(netlist=NETLIST.replace("w=1 l=0.15", "w=2 l=0.15")) != key()


def test_continued_instance_line_is_followed():
    circuit = "xfilter\n+ n loop_filter"
    assert key(circuit, NETLIST.replace("1.38p", "13.8p")) != key(circuit)


def test_control_and_included_files_count():
    assert key(control="tran 2p 1n") != key()
    assert key(level=LEVEL.replace("xring a b ring", "xring b a ring")) != key()


def test_second_run_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "CACHE", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    with ngspice.cached("abc", first, first / "a.log") as entry:
        assert entry.text is None
        (first / "a.dat").write_text("time v\n0 1\n")
        entry.keep("analysis done", ["a.dat"])
    with ngspice.cached("abc", second, second / "b.log") as entry:
        assert entry.text == "analysis done"
    assert (second / "a.dat").read_text() == "time v\n0 1\n"
    assert "run cache" in (second / "b.log").read_text().splitlines()[0]


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "CACHE", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        with ngspice.cached("abc", tmp_path, tmp_path / "a.log"):
            raise ngspice.SimulationError("deck failed")
    assert not (tmp_path / "runs" / "abc").exists()
    assert os.listdir(tmp_path / "runs") == ["abc.lock"]
