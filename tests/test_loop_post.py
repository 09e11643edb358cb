"""benches/loop_post.py on a synthetic loop run whose figures are known, and on runs it must refuse.

The synthetic run follows the deck's timeline (benches/loop.sp): reference edges at TD0 + k x 10 ns, 50 ps late
from edge 40, 60 edges, then none to the run's end 1 ns after the place of edge 67. Its phase errors differ edge
by edge, so that a window one edge off either way gives another figure, and its power differs inside the lock
window from outside it.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TD0, TREF, TR, DSTEP = 16.3e-9, 10e-9, 200e-12, 50e-12
EDGES, LOCK_FROM, STEP_AT, LAST = 60, 30, 40, 67
T_END = TD0 + LAST * TREF + 1e-9
PS = 1e-12
MPLCONFIG = tempfile.mkdtemp(prefix="opphase-mpl-")     # one font cache for all the runs here


def known_errors():
    """Phase errors fb - ref (s) at reference edges 0 .. LAST - 1; the figures they give are in KNOWN."""
    e = np.full(LAST, 30 * PS)
    e[0] = -300 * PS                                  # the start
    e[LOCK_FROM - 1] = 25 * PS                        # the edge before the lock window
    e[LOCK_FROM:STEP_AT] = np.array([9, 2, 3, 6, 5, 4, 3, 2, 1, -4]) * PS   # the window: 9 ps at its first edge
    e[STEP_AT] = -30 * PS                             # the step's first edge: 30 ps
    e[STEP_AT + 1:EDGES - 1] = -15 * PS
    e[EDGES - 1] = -45 * PS                           # the step's last edge: 45 ps, the step's largest
    return e


KNOWN = {"start_err_ps": 300, "lock_err_ps": 9, "step_err_ps": 45, "min_pulse_pct": 48, "power_mw": 82}


def trapezoid(t, edges, high=1.2, width=5e-9, tr=TR):
    x = np.zeros_like(t)
    for e in edges:
        x += np.clip((t - e) / tr, 0, 1) - np.clip((t - e - width) / tr, 0, 1)
    return high * x


def clock(t, duty, period=500e-12, tr=40e-12, start=1e-9):
    """An output pair's difference: 0.8 V pulses of duty x period every period from start, about 0 V."""
    tau = np.where(t >= start, (t - start) % period, -1.0)
    return 0.8 * (np.clip(tau / tr, 0, 1) - np.clip((tau - duty * period) / tr, 0, 1)) - 0.4


def runt(t, out, at, duty):
    """out with one 100 ps high runt 80 ps into the low half of the output period that follows `at`."""
    start = 1e-9 + 500e-12 * np.ceil((at - 1e-9) / 500e-12) + duty * 500e-12 + 80e-12
    return out + trapezoid(t, [start], high=0.8, width=100e-12, tr=20e-12)


def write_run(folder, errors=None, duty=0.48, edges=EDGES, runts=(), drop=(), cut=None, moved=None):
    """A loop_wave.txt as the deck writes it. errors: fb - ref at each reference edge place (s); runts: times
    after which output 3 has a runt; drop: columns left out; cut: the time the file stops at; moved: (edge, s)
    to displace one reference edge."""
    errors = known_errors() if errors is None else errors
    t = np.arange(0, (cut or T_END) + 5e-12, 10e-12)
    k = np.arange(edges)
    ref_edges = TD0 + TREF * k + DSTEP * (k >= STEP_AT)
    if moved is not None:
        ref_edges[moved[0]] += moved[1]
    places = TD0 + TREF * np.arange(LAST) + DSTEP * (np.arange(LAST) >= STEP_AT)
    fb_edges = places + errors
    out = clock(t, duty)
    # 82 mW from both supplies inside the lock window (and 0.5 ns either side of it), 300 mW elsewhere
    window = (t > places[LOCK_FROM] - 0.5e-9) & (t < places[STEP_AT] + 0.5e-9)
    cols = {"time": t, "ref": trapezoid(t, ref_edges), "fbv": trapezoid(t, fb_edges),
            "vint": 0.6 + 0 * t, "vprop": 0.6 + 0 * t, "vcm": 0.6 + 0 * t,
            "p25": np.where(window, 0.08, 0.29), "p12": np.full_like(t, 0.002)}
    cols.update({f"d{j}": out for j in range(10)})
    for at in runts:
        cols["d3"] = runt(t, cols["d3"], at, duty)
    names = [n for n in cols if n not in drop]
    np.savetxt(folder / "loop_wave.txt", np.column_stack([cols[n] for n in names]), fmt="%.9e",
               header=" ".join(names), comments=" ")
    return folder


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/loop_post.py"), str(folder)], capture_output=True,
                          text=True, env={"SIGNOFF_VDD": "1.2", "MPLCONFIGDIR": MPLCONFIG, "PATH": "/usr/bin:/bin"})


def figures(run):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines() if " = " in line}


def refused(run):
    return run.returncode != 0 and not figures(run)


def test_known_run(tmp_path):
    run = post(write_run(tmp_path))
    assert run.returncode == 0, run.stderr
    got = figures(run)
    assert got["start_err_ps"] == pytest.approx(KNOWN["start_err_ps"], abs=0.1)
    assert got["lock_err_ps"] == pytest.approx(KNOWN["lock_err_ps"], abs=0.1)
    assert got["step_err_ps"] == pytest.approx(KNOWN["step_err_ps"], abs=0.1)
    assert got["min_pulse_pct"] == pytest.approx(KNOWN["min_pulse_pct"], abs=0.5)
    assert got["power_mw"] == pytest.approx(KNOWN["power_mw"], abs=0.05)
    assert (tmp_path / "loop_lock.png").is_file()


def test_the_windows_follow_the_errors_edge_by_edge(tmp_path):
    # the same run with the lock window's first edge and the step's last edge made the smaller ones: the
    # figures move with them, so each window's ends are the deck's edges
    e = known_errors()
    e[LOCK_FROM], e[LOCK_FROM + 3] = 2 * PS, 8 * PS
    e[EDGES - 1], e[STEP_AT] = -15 * PS, -40 * PS
    got = figures(post(write_run(tmp_path, errors=e)))
    assert got["lock_err_ps"] == pytest.approx(8, abs=0.1)
    assert got["step_err_ps"] == pytest.approx(40, abs=0.1)


def test_pulses_count_from_the_first_reference_edge(tmp_path):
    before = figures(post(write_run(tmp_path, runts=[TD0 - 2e-9])))
    assert before["min_pulse_pct"] == pytest.approx(48, abs=0.5)
    for at in (TD0 + 3e-9, TD0 + 100e-9, TD0 + 63 * TREF):
        after = figures(post(write_run(tmp_path, runts=[at])))
        assert 12 < after["min_pulse_pct"] < 22, at


def test_a_run_cut_before_its_end_is_refused(tmp_path):
    # whole, a runt in the stopped-reference cycles gives about 17%; cut after edge 60's place, the file lacks it
    assert figures(post(write_run(tmp_path, runts=[TD0 + 63 * TREF])))["min_pulse_pct"] < 22
    assert refused(post(write_run(tmp_path, runts=[TD0 + 63 * TREF], cut=TD0 + 60 * TREF + 5e-9)))
    assert refused(post(write_run(tmp_path, cut=TD0 + LAST * TREF - 1e-9)))


@pytest.mark.parametrize("column", ["d7", "d0", "p12", "fbv", "vcm"])
def test_a_missing_column_is_refused(tmp_path, column):
    assert refused(post(write_run(tmp_path, drop=[column])))


def test_a_reference_that_never_stops_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, edges=LAST)))


def test_a_reference_off_the_timeline_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, moved=(45, 30 * PS))))


def test_a_missing_run_is_refused(tmp_path):
    assert refused(post(tmp_path))


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "loop_wave.txt").write_text(" time ref fbv\n 0 0 0\n 1e-12 nan 0\n 2e-12 0 0\n")
    assert refused(post(tmp_path))
