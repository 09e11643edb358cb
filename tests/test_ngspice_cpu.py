"""benches/ngspice_cpu.sh: the CPU time of the ngspice run that calls it, as the figure sim_cpu_s."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ngspice_cpu.sh"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, stop):
    """An RC transient of `stop` seconds at 1 ns steps, then the script; (its printed figures, the kernel's CPU
    seconds of the ngspice child)."""
    deck = tmp_path / "busy.sp"
    deck.write_text("busy\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\nc1 a 0 1p\n.control\n"
                    f"tran 1n {stop}\nshell sh {SCRIPT}\n.endc\n.end\n")
    proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    out = proc.stdout.read()
    _, _, usage = os.wait4(proc.pid, 0)
    return re.findall(r"^sim_cpu_s = ([0-9.]+)$", out, re.MULTILINE), usage.ru_utime + usage.ru_stime


def test_it_prints_the_callers_cpu_time(tmp_path):
    found, kernel = run_deck(tmp_path, "1m")
    assert len(found) == 1
    cpu = float(found[0])
    # the run's CPU time as the kernel accounts it for the whole child (the script runs just before its end);
    # a run long enough that a factor of 2 or a missed system share is far outside the bound
    assert kernel > 0.5
    assert 0.9 * kernel - 0.05 <= cpu <= kernel + 0.05


def test_a_longer_run_reads_more(tmp_path):
    short, _ = run_deck(tmp_path, "0.25m")
    long, _ = run_deck(tmp_path, "1m")
    assert float(long[0]) > 2.5 * float(short[0])


def test_outside_ngspice_it_fails_and_prints_no_figure():
    done = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "sim_cpu_s" not in done.stdout
    assert "no ngspice" in done.stderr
