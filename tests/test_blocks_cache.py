"""sim/blocks.py's cache of block bench runs: its key follows what a run reads, and a kept run is taken back whole.

Known answers: a deck that instantiates cell a, which instantiates b, which instantiates c, uses exactly {a, b, c}
of a cells file that also holds d; d's text does not move the key, c's, the header's and the corner's do. The runs
are real ngspice runs of a two-resistor divider (half of 1 V: 0.5)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import blocks  # noqa: E402

CELLS = """* cells
.subckt a in out vss
Xb1 in mid vss b
R1 mid out 1k
.ends a
.subckt b in out vss
Xc1 in out vss c w=1u
.ends b
.subckt c in out vss
R1 in out 1k
.ends c
.subckt d in out vss
R1 in out 2k
.ends d
"""
DECK = """* deck
Xa1 n1 n2 0
+ a
"""
ENV = {"SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "/somewhere"}


def test_the_used_cells_are_followed_through_their_children():
    defs = blocks.subckt_defs(CELLS)
    assert set(defs) == {"a", "b", "c", "d"}
    assert blocks.used_cells(DECK, defs) == {"a", "b", "c"}
    assert blocks.used_cells("* nothing\nR1 a b 1k\n", defs) == set()


def test_the_key_moves_with_what_the_run_reads_and_nothing_else():
    key = blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS, ENV)
    assert blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS.replace("R1 in out 2k", "R1 in out 3k"), ENV) == key
    assert blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS, dict(ENV, SIGNOFF_DIR="/elsewhere")) == key
    # a fault's copy: the same header and cells in files of another run folder
    moved = dict(ENV, SIGNOFF_HEADER="/copy/run/header.spice", SIGNOFF_NETLIST="/copy/run/cells.spice")
    assert blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS, moved) == key
    assert blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS.replace("R1 in out 1k", "R1 in out 1.1k"), ENV) != key
    assert blocks.run_key(DECK, "* slow\n.temp 100\n", CELLS, ENV) != key
    assert blocks.run_key(DECK, "* typ\n.temp 27\n", CELLS, dict(ENV, SIGNOFF_CORNER="slow")) != key
    assert blocks.run_key(DECK + "* more\n", "* typ\n.temp 27\n", CELLS, ENV) != key


def test_a_cells_file_with_an_open_subckt_fails():
    with pytest.raises(blocks.BlockError):
        blocks.subckt_defs(".subckt a in out\nR1 in out 1k\n")


BENCH = """* divider bench
V1 in 0 1
Xa in out 0 half
.control
op
let vout_v = v(out)
print vout_v
.endc
.end
"""
HALF = ".subckt half in out vss\nR1 in out 1k\nR2 out vss 1k\n.ends half\n"


def _setup(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "CACHE", tmp_path / "cache")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    for k in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        monkeypatch.delenv(k)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n")
    cells.write_text(HALF)
    deck = tmp_path / "bench.sp"
    deck.write_text(BENCH)
    return deck, header, cells


def test_a_kept_run_is_taken_back_without_ngspice(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    figs, _, _ = blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.5, rel=1e-6)
    assert len(list((tmp_path / "cache").iterdir())) == 1

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran again")
    monkeypatch.setattr(blocks.subprocess, "run", no_run)
    figs, _, _ = blocks.run_bench(deck, tmp_path / "two", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.5, rel=1e-6)
    assert (tmp_path / "two" / "cache.txt").is_file()
    # a figure the kept run does not have still fails
    with pytest.raises(blocks.BlockError):
        blocks.run_bench(deck, tmp_path / "three", header, cells, ["vout_v", "gain_db"])


def test_a_changed_cell_runs_again_and_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    cells.write_text(HALF.replace("R2 out vss 1k", "R2 out vss 3k"))
    figs, _, _ = blocks.run_bench(deck, tmp_path / "two", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.75, rel=1e-6)
    assert not (tmp_path / "two" / "cache.txt").exists()
    bad = tmp_path / "bad.sp"
    bad.write_text(BENCH.replace("Xa in out 0 half", "Xa in out 0 nosuchcell"))
    with pytest.raises(blocks.BlockError):
        blocks.run_bench(bad, tmp_path / "bad", header, cells, ["vout_v"])
    assert len(list((tmp_path / "cache").iterdir())) == 2
