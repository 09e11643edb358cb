"""sim/blocks.py: a block bench run inside a command bench simulates every time, and fails plainly.

The runs are real ngspice runs of a two-resistor divider cell in a deck written for these tests: 1 V over 1 kOhm
and 1 kOhm gives 0.5 V at the middle, over 1 kOhm and 3 kOhm 0.75 V. The CPU time is checked on children whose
CPU is known: a Python child that spins until its own CPU time reaches a second, and one that sleeps as long."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import blocks  # noqa: E402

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
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n")
    cells.write_text(HALF)
    deck = tmp_path / "bench.sp"
    deck.write_text(BENCH)
    return deck, header, cells


def test_a_run_gives_its_figure_its_log_and_its_cpu_time(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    figs, out, sec = blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.5, rel=1e-6)
    assert "vout_v" in (tmp_path / "one" / "run.log").read_text()
    cpu = (tmp_path / "one" / "cpu.txt").read_text()
    assert cpu.startswith("cpu_s = ") and "wall_s = " in cpu
    assert sec >= 0


PBENCH = """* divider bench with a parameter
.param vin=1
V1 in 0 {vin}
Xa in out 0 half
.subckt unused a
R9 a 0 1k
.ends unused
.control
op
let vout_v = v(out)
print vout_v
.endc
.end
"""


def test_a_parameter_given_to_the_run_sets_the_decks_own(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    deck.write_text(PBENCH)
    figs, _, _ = blocks.run_bench(deck, tmp_path / "own", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.5, rel=1e-6)
    figs, _, _ = blocks.run_bench(deck, tmp_path / "set", header, cells, ["vout_v"], params={"vin": 3.0})
    assert figs["vout_v"] == pytest.approx(1.5, rel=1e-6)
    run = (tmp_path / "set" / "run.sp").read_text().splitlines()
    assert run.index(".param vin=3") == run.index(".control") - 1      # after .ends, before .control


def test_root_in_a_deck_is_the_projects(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    deck.write_text(BENCH.replace("op\n", "op\necho root_at $ROOT/sim\n"))
    _, out, _ = blocks.run_bench(deck, tmp_path / "root", header, cells, ["vout_v"])
    assert f"root_at {blocks.ROOT}/sim" in out
    assert "$ROOT" not in (tmp_path / "root" / "run.sp").read_text()


def test_parameters_for_a_deck_with_no_control_or_end_line_fail(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    deck.write_text("* no end\nV1 in 0 1\n")
    with pytest.raises(blocks.BlockError, match="no .control or .end line"):
        blocks.run_bench(deck, tmp_path / "bad", header, cells, params={"vin": 3.0})


def test_every_call_simulates_the_cells_it_is_given(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    cells.write_text(HALF.replace("R2 out vss 1k", "R2 out vss 3k"))
    figs, _, _ = blocks.run_bench(deck, tmp_path / "two", header, cells, ["vout_v"])
    assert figs["vout_v"] == pytest.approx(0.75, rel=1e-6)
    assert not (tmp_path.parent / "cache").exists() and not list(tmp_path.glob("**/cache.txt"))


def test_a_missing_figure_a_missing_cell_or_a_missing_start_up_file_fails(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    with pytest.raises(blocks.BlockError, match="no figure gain_db"):
        blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v", "gain_db"])
    bad = tmp_path / "bad.sp"
    bad.write_text(BENCH.replace("Xa in out 0 half", "Xa in out 0 nosuchcell"))
    with pytest.raises(blocks.BlockError):
        blocks.run_bench(bad, tmp_path / "bad", header, cells, ["vout_v"])
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(blocks.BlockError, match="SPICE_USERINIT_DIR"):
        blocks.run_bench(deck, tmp_path / "two", header, cells, ["vout_v"])


def test_a_hung_child_is_stopped_and_reported(tmp_path):
    code, _, _, _ = blocks.run_child(["sleep", "30"], tmp_path, dict(os.environ), timeout=1)
    assert code is None


def test_a_child_with_a_log_writes_both_streams_there_in_their_order(tmp_path):
    script = "import sys; print('one', flush=True); print('two', file=sys.stderr, flush=True); print('three')"
    code, out, err, cpu = blocks.run_child([sys.executable, "-c", script], tmp_path, dict(os.environ), 60,
                                           log=tmp_path / "run.log")
    assert code == 0 and err == "" and cpu >= 0
    assert (tmp_path / "run.log").read_text().split() == ["one", "two", "three"] == out.split()
    assert not (tmp_path / ".stderr").exists() and not (tmp_path / ".stdout").exists()


def test_a_runs_cpu_time_is_read_back_and_a_missing_record_fails(tmp_path, monkeypatch):
    deck, header, cells = _setup(tmp_path, monkeypatch)
    blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    assert blocks.cpu_seconds(tmp_path / "one") >= 0
    (tmp_path / "two").mkdir()
    with pytest.raises(blocks.BlockError, match="no cpu.txt"):
        blocks.cpu_seconds(tmp_path / "two")
    (tmp_path / "two" / "cpu.txt").write_text("wall_s = 3\n")
    with pytest.raises(blocks.BlockError, match="no cpu_s"):
        blocks.cpu_seconds(tmp_path / "two")


# a child that spins until its own CPU time (user and system, as the kernel counts it for the process) reaches
# SPIN seconds, then prints a figure as a deck would
SPIN = 1.0
SPINNER = f"import time\nwhile time.process_time() < {SPIN}:\n    pass\nprint('vout_v = 0.5')\n"


def test_a_childs_cpu_time_is_the_kernels_count_for_that_child(tmp_path):
    code, out, _, cpu = blocks.run_child([sys.executable, "-c", SPINNER], tmp_path, dict(os.environ), 60)
    assert code == 0 and "vout_v = 0.5" in out
    # the spin and the interpreter's own start, which takes well under half a second of CPU
    assert SPIN - 0.01 <= cpu < SPIN + 0.5
    # a child that sleeps as long uses next to no CPU: the figure is CPU time, not wall time
    code, _, _, cpu = blocks.run_child([sys.executable, "-c", f"import time; time.sleep({SPIN})"], tmp_path,
                                       dict(os.environ), 60)
    assert code == 0 and 0 <= cpu < 0.5


def test_a_runs_cpu_record_is_its_simulators_cpu_time(tmp_path, monkeypatch):
    # the simulator here is a stand-in named ngspice, first on PATH, that spins for SPIN seconds of CPU
    deck, header, cells = _setup(tmp_path, monkeypatch)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!{sys.executable}\n{SPINNER}")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    figs, _, _ = blocks.run_bench(deck, tmp_path / "one", header, cells, ["vout_v"])
    assert figs["vout_v"] == 0.5
    # cpu.txt keeps a tenth of a second
    assert SPIN - 0.05 <= blocks.cpu_seconds(tmp_path / "one") < SPIN + 0.55
    # a stand-in that sleeps as long: its record is next to no CPU, not the run's wall time
    fake.write_text(f"#!{sys.executable}\nimport time\ntime.sleep({SPIN})\nprint('vout_v = 0.5')\n")
    blocks.run_bench(deck, tmp_path / "two", header, cells, ["vout_v"])
    assert 0 <= blocks.cpu_seconds(tmp_path / "two") < 0.5


def test_the_childrens_cpu_time_counts_a_child_that_spins_a_known_time():
    """children_cpu_s rises by a waited-for child's own CPU time: a child that spins until its process clock
    reads 0.6 s (a sleeping child adds about none)."""
    spin = "import time\nwhile time.process_time() < 0.6:\n    pass\n"
    before = blocks.children_cpu_s()
    subprocess.run([sys.executable, "-c", spin], check=True)
    spun = blocks.children_cpu_s() - before
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    slept = blocks.children_cpu_s() - before - spun
    assert 0.6 <= spun <= 0.9
    assert 0 <= slept < 0.2
