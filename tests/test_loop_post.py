"""benches/loop_post.py on a synthetic loop run whose figures are known, and on runs it must refuse.

The synthetic run follows the bench's timeline (sim/loop_run.py): reference edges at TD0 + k x 10 ns at the PFD,
50 ps late from edge STEP_AT, EDGES of them, then none to the run's end 1 ns after the place of edge END_EDGE. Its
phase errors differ edge by edge, so that a window one edge off either way gives another figure; its power differs
over the step's edges from elsewhere; the outputs are held until the lock flag and run after it, output 0's
phase modulated at 100 MHz by a known amount (its spur).
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim.loop_run import EDGES, END_EDGE, LOCK_FROM, STEP_AT  # noqa: E402

TD0, TREF, TR, DSTEP = 90.3e-9, 10e-9, 200e-12, 50e-12
T_END = TD0 + END_EDGE * TREF + DSTEP + 1e-9
PS = 1e-12
LOCK_AT = LOCK_FROM - 6.4          # the lock flag (and the outputs' enable) rises here, in edges from edge 0
LOR_AFTER = 3.1                    # the lor flag rises this many periods after the last reference edge
BETA = 0.02                        # output 0's phase modulation at 100 MHz, rad: a spur of 20 log10(BETA/2)
MPLCONFIG = tempfile.mkdtemp(prefix="opphase-mpl-")     # one font cache for all the runs here


def known_errors():
    """Phase errors fb - ref (s) at reference edges 0 .. END_EDGE; the figures they give are in KNOWN."""
    e = np.full(END_EDGE + 1, 30 * PS)
    e[0] = 300 * PS                                   # the start
    e[LOCK_FROM - 1] = 25 * PS                        # the edge before the lock window
    e[LOCK_FROM:STEP_AT] = np.array([9, 2, 3, 6, 5, 4, 3, 2, 1, -4]) * PS   # the window: 9 ps at its first edge
    e[STEP_AT] = -30 * PS                             # the step's first edge: 30 ps
    e[STEP_AT + 1:EDGES - 1] = -15 * PS
    e[EDGES - 1] = -45 * PS                           # the step's last edge: 45 ps, the step's largest
    return e


# the lock window's trend: the least-squares line through its ten errors, its change over nine periods
_W = np.array([9, 2, 3, 6, 5, 4, 3, 2, 1, -4], float)
KNOWN = {"start_err_ps": 300, "lock_err_ps": 9, "step_err_ps": 45, "min_pulse_pct": 48, "power_mw": 82,
         "lock_drift_ps": 9 * np.polyfit(np.arange(10), _W, 1)[0], "lock_flag_edge": LOCK_AT, "lock_flag_ok": 1,
         "lor_periods": LOR_AFTER, "power_outputs_on_pct": 100, "spur_dbc": 20 * np.log10(BETA / 2),
         "spur_periods": 10}


def trapezoid(t, edges, high=1.2, width=5e-9, tr=TR):
    x = np.zeros_like(t)
    for e in edges:
        x += np.clip((t - e) / tr, 0, 1) - np.clip((t - e - width) / tr, 0, 1)
    return high * x


def clock(t, duty, on, beta=0.0, period=500e-12, tr=40e-12):
    """An output pair's difference: 0.8 V pulses of duty x period every period from `on` (held low before),
    its phase modulated by beta rad at 100 MHz."""
    phase = (t - on) / period + beta / (2 * np.pi) * np.sin(2 * np.pi * 100e6 * t)
    tau = np.where(t >= on, (phase % 1) * period, -1.0)
    return 0.8 * (np.clip(tau / tr, 0, 1) - np.clip((tau - duty * period) / tr, 0, 1)) - 0.4


def runt(t, out, at, duty, on):
    """out with one 100 ps high runt 80 ps into the low half of the output period that follows `at` (before the
    outputs are on: 100 ps after `at`)."""
    if at < on:
        start = at + 100e-12
    else:
        start = on + 500e-12 * np.ceil((at - on) / 500e-12) + duty * 500e-12 + 80e-12
    return out + trapezoid(t, [start], high=0.8, width=100e-12, tr=20e-12)


def write_run(folder, errors=None, duty=0.48, edges=EDGES, runts=(), drop=(), cut=None, moved=None, lock_at=LOCK_AT,
              lor_after=LOR_AFTER):
    """A loop_wave.txt as the deck writes it. errors: fb - ref at each reference edge place (s); runts: times
    after which output 3 has a runt; drop: columns left out; cut: the time the file stops at; moved: (edge, s)
    to displace one reference edge; lock_at: the lock flag's edge (None: never); lor_after: the lor flag's
    periods after the last edge (None: never)."""
    errors = known_errors() if errors is None else errors
    t = np.arange(0, (cut or T_END) + 5e-12, 10e-12)
    k = np.arange(edges)
    ref_edges = TD0 + TREF * k + DSTEP * (k >= STEP_AT)
    if moved is not None:
        ref_edges[moved[0]] += moved[1]
    places = TD0 + TREF * np.arange(END_EDGE + 1) + DSTEP * (np.arange(END_EDGE + 1) >= STEP_AT)
    fb_edges = places + errors
    t_lock = TD0 + TREF * lock_at if lock_at is not None else 1.0
    last = TD0 + TREF * (EDGES - 1) + DSTEP
    # 82 mW from both supplies over the step's edges (and 0.5 ns either side), 300 mW elsewhere
    window = (t > places[STEP_AT] - 0.5e-9) & (t < places[EDGES - 1] + 0.5e-9)
    on = np.where(t > t_lock, 1.2, 0.0)
    cols = {"time": t, "refv": trapezoid(t, ref_edges), "fbv": trapezoid(t, fb_edges),
            "vint": 0.6 + 0 * t, "vprop": 0.6 + 0 * t, "vcm": 0.6 + 0 * t,
            "p25": np.where(window, 0.08, 0.29), "p12": np.full_like(t, 0.002), "lockv": on,
            "lorv": np.where(t > last + (lor_after if lor_after is not None else 1e9) * TREF, 1.2, 0.0),
            "holdv": 0 * t, "en0v": on}
    cols.update({f"d{j}": clock(t, duty, t_lock) for j in range(10)})
    cols["d0"] = clock(t, duty, t_lock, beta=BETA)
    for at in runts:
        cols["d3"] = runt(t, cols["d3"], at, duty, t_lock)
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


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = write_run(tmp_path_factory.mktemp("known"))
    run = post(folder)
    assert run.returncode == 0, run.stderr
    return figures(run), folder


@pytest.mark.parametrize("name,tol", [("start_err_ps", 0.1), ("lock_err_ps", 0.1), ("step_err_ps", 0.1),
                                      ("min_pulse_pct", 0.5), ("power_mw", 0.05), ("lock_drift_ps", 0.05),
                                      ("lock_flag_edge", 0.01), ("lock_flag_ok", 0), ("lor_periods", 0.01),
                                      ("power_outputs_on_pct", 0.01), ("spur_dbc", 0.3), ("spur_periods", 0)])
def test_known_run(known, name, tol):
    assert known[0][name] == pytest.approx(KNOWN[name], abs=tol)


def test_known_run_draws_its_plot(known):
    assert (known[1] / "loop_lock.png").is_file()


def test_the_windows_follow_the_errors_edge_by_edge(tmp_path):
    # the same run with the lock window's first edge and the step's last edge made the smaller ones: the
    # figures move with them, so each window's ends are the deck's edges
    e = known_errors()
    e[LOCK_FROM], e[LOCK_FROM + 3] = 2 * PS, 8 * PS
    e[EDGES - 1], e[STEP_AT] = -15 * PS, -40 * PS
    got = figures(post(write_run(tmp_path, errors=e)))
    assert got["lock_err_ps"] == pytest.approx(8, abs=0.1)
    assert got["step_err_ps"] == pytest.approx(40, abs=0.1)


def test_the_trend_has_its_sign(tmp_path):
    e = known_errors()
    e[LOCK_FROM:STEP_AT] = (-10 + 2 * np.arange(10)) * PS       # rising 2 ps a period: +18 ps over the window
    assert figures(post(write_run(tmp_path, errors=e)))["lock_drift_ps"] == pytest.approx(18, abs=0.05)
    e[LOCK_FROM:STEP_AT] = (10 - 1 * np.arange(10)) * PS
    assert figures(post(write_run(tmp_path, errors=e)))["lock_drift_ps"] == pytest.approx(-9, abs=0.05)


def test_a_lock_flag_after_the_lock_window_is_not_ok(tmp_path):
    got = figures(post(write_run(tmp_path, lock_at=LOCK_FROM + 2.5)))      # set within the window: ok
    assert got["lock_flag_ok"] == 1
    assert got["lock_flag_edge"] == pytest.approx(LOCK_FROM + 2.5, abs=0.01)
    assert got["power_outputs_on_pct"] == 100
    got = figures(post(write_run(tmp_path, lock_at=STEP_AT - 0.5)))        # after the window's last edge
    assert got["lock_flag_ok"] == 0
    got = figures(post(write_run(tmp_path, lock_at=STEP_AT + 4.75)))
    assert got["lock_flag_ok"] == 0
    assert got["power_outputs_on_pct"] == pytest.approx(100 * (1 - 4.75 / (EDGES - 1 - STEP_AT)), abs=0.5)


def test_pulses_count_from_the_start_of_the_run(tmp_path):
    # a runt while the outputs are still held (before the lock) counts as much as one after it
    for at in (2e-9, TD0 - 2e-9, TD0 + 3 * TREF, TD0 + (END_EDGE - 3) * TREF):
        got = figures(post(write_run(tmp_path, runts=[at])))
        assert 12 < got["min_pulse_pct"] < 22, at


def test_a_run_cut_before_its_end_is_refused(tmp_path):
    # whole, a runt in the stopped-reference cycles gives about 17%; cut after the last edge, the file lacks it
    assert figures(post(write_run(tmp_path, runts=[TD0 + (END_EDGE - 3) * TREF])))["min_pulse_pct"] < 22
    assert refused(post(write_run(tmp_path, runts=[TD0 + (END_EDGE - 3) * TREF], cut=TD0 + EDGES * TREF)))
    assert refused(post(write_run(tmp_path, cut=T_END - 2e-9)))


def test_a_run_whose_lock_flag_never_rises_gives_its_other_figures_and_fails(tmp_path):
    # the outputs stay held (their enable is the lock flag here): no lock edge, no pulses, no spur, and the
    # run exits 1 naming them; the timeline's figures are still the known run's
    run = post(write_run(tmp_path, lock_at=None))
    got = figures(run)
    assert run.returncode == 1
    assert got["lock_flag_ok"] == 0 and got["spur_periods"] == 0
    assert "lock_flag_edge" not in got and "min_pulse_pct" not in got and "spur_dbc" not in got
    for name in ("start_err_ps", "lock_err_ps", "step_err_ps", "power_mw", "lor_periods"):
        assert got[name] == pytest.approx(KNOWN[name], abs=0.1), name
    assert "no lock_flag_edge" in run.stderr and "no min_pulse_pct" in run.stderr


def test_a_run_with_no_lor_flag_fails_and_names_it(tmp_path):
    run = post(write_run(tmp_path, lor_after=None))
    assert run.returncode == 1 and "lor_periods" not in figures(run) and "no lor_periods" in run.stderr
    assert figures(run)["lock_flag_ok"] == 1


@pytest.mark.parametrize("column", ["d7", "d0", "p12", "fbv", "vcm", "lockv", "lorv", "en0v"])
def test_a_missing_column_is_refused(tmp_path, column):
    assert refused(post(write_run(tmp_path, drop=[column])))


def test_a_reference_that_never_stops_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, edges=END_EDGE + 1)))


def test_a_reference_off_the_timeline_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, moved=(STEP_AT + 5, 30 * PS))))


def test_a_missing_run_is_refused(tmp_path):
    assert refused(post(tmp_path))


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "loop_wave.txt").write_text(" time refv fbv\n 0 0 0\n 1e-12 nan 0\n 2e-12 0 0\n")
    assert refused(post(tmp_path))


def test_the_spur_counts_only_periods_with_the_outputs_on(tmp_path):
    # the enable rises 2.5 periods into the lock window: the spur is taken from the first edge a whole period
    # after it, 6 periods (edges LOCK_FROM + 4 .. STEP_AT - 1), and still reads output 0's modulation
    got = figures(post(write_run(tmp_path, lock_at=LOCK_FROM + 2.5)))
    assert got["spur_periods"] == 6
    assert got["spur_dbc"] == pytest.approx(20 * np.log10(BETA / 2), abs=0.5)
    # the enable rises 1.5 periods before the step: no period is left, and no spur figure is printed
    run = post(write_run(tmp_path, lock_at=STEP_AT - 1.5))
    got = figures(run)
    assert run.returncode == 0 and got["spur_periods"] == 0 and "spur_dbc" not in got
