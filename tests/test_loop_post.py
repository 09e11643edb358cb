"""benches/loop_post.py on a synthetic loop run whose figures are known, and on runs it must refuse."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TD0, TREF, TR, DSTEP = 16.3e-9, 10e-9, 200e-12, 50e-12
EDGES, STEP_AT, LAST = 60, 40, 67


def trapezoid(t, edges, high=1.2, width=5e-9, tr=TR):
    x = np.zeros_like(t)
    for e in edges:
        x += np.clip((t - e) / tr, 0, 1) - np.clip((t - e - width) / tr, 0, 1)
    return high * x


def write_run(folder, fb_offsets, duty=0.5, edges=EDGES, stop_ref=True, runt_at=None):
    t = np.arange(0, TD0 + LAST * TREF + 5e-9, 10e-12)
    k = np.arange(edges)
    ref_edges = TD0 + TREF * k + DSTEP * (k >= STEP_AT)
    fb_edges = TD0 + TREF * np.arange(LAST) + np.interp(np.arange(LAST), np.arange(len(fb_offsets)), fb_offsets)
    out = trapezoid(t, np.arange(1e-9, t[-1], 500e-12), high=0.8, width=duty * 500e-12, tr=40e-12) - 0.4
    cols = {"time": t, "ref": trapezoid(t, ref_edges), "fbv": trapezoid(t, fb_edges),
            "vint": 0.6 + 0 * t, "vprop": 0.6 + 0 * t, "vcm": 0.6 + 0 * t,
            "p25": np.full_like(t, 0.08), "p12": np.full_like(t, 0.002)}
    cols.update({f"d{j}": out for j in range(10)})
    if runt_at is not None:
        # one 100 ps high runt in the middle of a low half of output 3 (its low halves become about 80 ps)
        start = 1e-9 + 500e-12 * np.ceil((runt_at - 1e-9) / 500e-12) + duty * 500e-12 + 80e-12
        cols["d3"] = out + trapezoid(t, [start], high=0.8, width=100e-12, tr=20e-12)
    names = list(cols)
    np.savetxt(folder / "loop_wave.txt", np.column_stack([cols[n] for n in names]), header=" ".join(names), comments=" ")
    return folder


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/loop_post.py"), str(folder)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2", "MPLCONFIGDIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(run):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines() if " = " in line}


def test_known_run(tmp_path):
    # fb starts 300 ps early, then sits 5 ps late, and after the step (ref 50 ps late) 45 ps early
    offsets = np.r_[-300e-12, np.full(STEP_AT - 1, 5e-12), np.full(LAST - STEP_AT, 5e-12)]
    run = post(write_run(tmp_path, offsets, duty=0.48))
    assert run.returncode == 0, run.stderr
    got = figures(run)
    assert got["start_err_ps"] == pytest.approx(300, abs=1)
    assert got["lock_err_ps"] == pytest.approx(5, abs=1)
    assert got["step_err_ps"] == pytest.approx(45, abs=1)
    assert got["min_pulse_pct"] == pytest.approx(48, abs=0.5)
    assert got["power_mw"] == pytest.approx(82, rel=1e-3)
    assert (tmp_path / "loop_lock.png").is_file()


def test_a_reference_that_never_stops_is_refused(tmp_path):
    run = post(write_run(tmp_path, np.zeros(LAST), edges=LAST))
    assert run.returncode != 0 and "lock_err_ps" not in run.stdout


def test_a_missing_run_is_refused(tmp_path):
    run = post(tmp_path)
    assert run.returncode != 0 and "lock_err_ps" not in run.stdout


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "loop_wave.txt").write_text(" time ref fbv\n 0 0 0\n 1e-12 nan 0\n 2e-12 0 0\n")
    run = post(tmp_path)
    assert run.returncode != 0 and "lock_err_ps" not in run.stdout


def test_pulses_count_from_the_first_reference_edge(tmp_path):
    offsets = np.r_[-300e-12, np.full(LAST - 1, 5e-12)]
    before = figures(post(write_run(tmp_path, offsets, duty=0.48, runt_at=5e-9)))
    assert before["min_pulse_pct"] == pytest.approx(48, abs=0.5)
    after = figures(post(write_run(tmp_path, offsets, duty=0.48, runt_at=TD0 + 100e-9)))
    assert 12 < after["min_pulse_pct"] < 22
