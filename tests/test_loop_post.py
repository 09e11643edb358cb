"""benches/loop_post.py on synthetic pieces of the loop run whose figures are known, and on runs it must refuse.

A synthetic piece follows its timeline (sim/loop_run.py's PIECES): reference edges at TD0 + k x 10 ns at the PFD,
50 ps late from edge step_at, `edges` of them, then none to the run's end 1 ns after the place of edge end_edge.
Its phase errors differ edge by edge, so that a window one edge off either way gives another figure; its power
differs over the lock window from elsewhere; the outputs run from the start (the preset's CTRL[2]) unless a test
moves their enable, output 0's phase modulated at 100 MHz by a known amount (its spur).
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim.loop_run import PIECES  # noqa: E402

TD0, TREF, TR, DSTEP = 30.3e-9, 10e-9, 200e-12, 50e-12
PS = 1e-12
LOR_AFTER = 3.1                    # the lor flag rises this many periods after the last reference edge
BETA = 0.02                        # output 0's phase modulation at 100 MHz, rad: a spur of 20 log10(BETA/2)
MPLCONFIG = tempfile.mkdtemp(prefix="opphase-mpl-")     # one font cache for all the runs here
A, B, C = PIECES["A"], PIECES["B"], PIECES["C"]
WINDOW = np.array([9, 2, 3, -4, 1, 0, 2, -1, 3, 1], float)  # piece A's window after its pull-in: 9 ps at its
                                                            # first edge
B_PRE_ERR = np.array([-12, -8, -7, -6], float)             # piece B's edges before the step: 12 ps at the first
C_LOCKED = np.array([-5, -4, -6, -5, -3, -4], float)       # piece C's edges before the reference stops


def t_end(line):
    return TD0 + line["end_edge"] * TREF + DSTEP * (line["end_edge"] >= line["step_at"]) + 1e-9


def known_errors(piece):
    """Phase errors fb - ref (s) at a piece's reference edge places 0 .. end_edge; KNOWN holds their figures."""
    line = PIECES[piece]
    e = np.full(line["end_edge"] + 1, 30 * PS)
    if piece == "A":
        e[0] = 300 * PS                                   # the start
        e[A["lock_from"] - 1] = 25 * PS                   # the edge before the lock window
        e[A["lock_from"]:A["step_at"]] = WINDOW * PS      # the window: 9 ps at its first edge
    elif piece == "C":
        e[:C["edges"]] = C_LOCKED * PS                    # the settled loop, then the reference stops
    else:
        e[:B["step_at"]] = B_PRE_ERR * PS                 # from the settled state: 12 ps at the start
        e[B["step_at"]] = -30 * PS                        # the step's first edge: 30 ps
        e[B["step_at"] + 1:B["edges"] - 1] = -15 * PS
        e[B["edges"] - 1] = -45 * PS                      # the step's last edge: 45 ps, the step's largest
    return e


# each window's drift: the least-squares line's change over its edges, worked here from the line's slope in closed
# form (sum of (k - mean k)(e - mean e) over sum of (k - mean k)^2)


def line_change(e):
    k = np.arange(len(e), dtype=float)
    return float(np.sum((k - k.mean()) * (e - e.mean())) / np.sum((k - k.mean()) ** 2) * (len(e) - 1))


KNOWN = {
    "A": {"start_err_ps": 300, "lock_err_ps": 9, "lock_drift_ps": line_change(WINDOW), "min_pulse_pct": 48,
          "power_mw": 82, "power_outputs_on_pct": 100, "spur_dbc": 20 * np.log10(BETA / 2), "spur_periods": 9,
          "lock_flag_edge": 16.6},
    "B": {"start_err_ps": 12, "lock_err_ps": 12, "step_err_ps": 45, "min_pulse_pct": 48, "power_mw": 82,
          "power_outputs_on_pct": 100, "spur_periods": 3, "lock_flag_edge": 16.6,
          "lock_drift_ps": line_change(B_PRE_ERR)},
    "C": {"start_err_ps": 5, "lock_err_ps": 6, "lock_drift_ps": line_change(C_LOCKED), "lor_periods": LOR_AFTER,
          "min_pulse_pct": 48, "power_mw": 82, "power_outputs_on_pct": 100, "spur_dbc": 20 * np.log10(BETA / 2),
          "spur_periods": 5},
}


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
    """out with one 100 ps high runt 80 ps into the low half of the output period that follows `at`."""
    start = on + 500e-12 * np.ceil((at - on) / 500e-12) + duty * 500e-12 + 80e-12
    return out + trapezoid(t, [start], high=0.8, width=100e-12, tr=20e-12)


def write_run(folder, piece, errors=None, duty=0.48, edges=None, runts=(), drop=(), cut=None, moved=None,
              on_at=None, lock_at=16.6, lor_after=LOR_AFTER):
    """A loop_wave.txt as the deck writes it for a piece. errors: fb - ref at each reference edge place (s); runts:
    times after which output 3 has a runt; drop: columns left out; cut: the time the file stops at; moved:
    (edge, s) to displace one reference edge; on_at: the outputs' enable, in edges from edge 0 (None: on from
    t = 0; 'never'); lock_at: the lock flag's edge (None: never); lor_after: the lor flag's periods after the
    last edge (None: never)."""
    line = PIECES[piece]
    errors = known_errors(piece) if errors is None else errors
    edges = line["edges"] if edges is None else edges
    step_at, end_edge, lock_from = line["step_at"], line["end_edge"], line["lock_from"]
    t = np.arange(0, (cut or t_end(line)) + 5e-12, 10e-12)
    k = np.arange(edges)
    ref_edges = TD0 + TREF * k + DSTEP * (k >= step_at)
    if moved is not None:
        ref_edges[moved[0]] += moved[1]
    kk = np.arange(end_edge + 1)
    places = TD0 + TREF * kk + DSTEP * (kk >= step_at)
    fb_edges = places + errors
    last = TD0 + TREF * (line["edges"] - 1) + DSTEP * (line["edges"] - 1 >= step_at)
    # 82 mW from both supplies over the lock window (and 0.5 ns either side), 300 mW elsewhere
    window = (t > places[lock_from] - 0.5e-9) & (t < places[step_at - 1] + 0.5e-9)
    t_on = 0.0 if on_at is None else (1.0 if on_at == "never" else TD0 + TREF * on_at)
    t_lock = TD0 + TREF * lock_at if lock_at is not None else 1.0
    cols = {"time": t, "refv": trapezoid(t, ref_edges), "fbv": trapezoid(t, fb_edges),
            "vint": 0.6 + 0 * t, "vprop": 0.6 + 0 * t, "vcm": 0.6 + 0 * t,
            "p25": np.where(window, 0.08, 0.29), "p12": np.full_like(t, 0.002),
            "lockv": np.where(t > t_lock, 1.2, 0.0),
            "lorv": np.where(t > last + (lor_after if lor_after is not None else 1e9) * TREF, 1.2, 0.0),
            "holdv": 0 * t, "en0v": np.where(t >= t_on, 1.2, 0.0)}
    cols.update({f"d{j}": clock(t, duty, t_on) for j in range(10)})
    cols["d0"] = clock(t, duty, t_on, beta=BETA)
    for at in runts:
        cols["d3"] = runt(t, cols["d3"], at, duty, t_on)
    names = [n for n in cols if n not in drop]
    np.savetxt(folder / "loop_wave.txt", np.column_stack([cols[n] for n in names]), fmt="%.9e",
               header=" ".join(names), comments=" ")
    return folder


def post(folder, piece, vdd="1.2"):
    env = {"MPLCONFIGDIR": MPLCONFIG, "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches/loop_post.py"), str(folder), piece],
                          capture_output=True, text=True, env=env)


def figures(run):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines() if " = " in line}


def refused(run):
    return run.returncode != 0 and not figures(run)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    out = {}
    for piece in PIECES:
        folder = write_run(tmp_path_factory.mktemp(f"known{piece}"), piece)
        run = post(folder, piece)
        assert run.returncode == 0, run.stderr
        out[piece] = (figures(run), folder)
    return out


TOL = {"start_err_ps": 0.1, "lock_err_ps": 0.1, "step_err_ps": 0.1, "min_pulse_pct": 0.5, "power_mw": 0.05,
       "lock_drift_ps": 0.05, "lor_periods": 0.01, "power_outputs_on_pct": 0.01, "spur_dbc": 0.3, "spur_periods": 0,
       "lock_flag_edge": 0.01}


@pytest.mark.parametrize("piece,name", [(p, n) for p in KNOWN for n in KNOWN[p]])
def test_known_piece(known, piece, name):
    assert known[piece][0][name] == pytest.approx(KNOWN[piece][name], abs=TOL[name])


def test_each_piece_prints_only_its_own_figures(known):
    assert "step_err_ps" not in known["A"][0] and "lor_periods" not in known["A"][0]
    assert "step_err_ps" in known["B"][0] and "lor_periods" not in known["B"][0]
    assert "step_err_ps" not in known["C"][0] and "lor_periods" in known["C"][0]
    # piece B's edges before the step are too few for the spur (a stretch row: a gap, not a failure)
    assert "spur_dbc" in known["A"][0] and "spur_dbc" not in known["B"][0] and "spur_dbc" in known["C"][0]
    # C's lock flag would rise after its run's end
    assert "lock_flag_edge" not in known["C"][0]


def test_known_run_draws_its_plot(known):
    assert (known["A"][1] / "loop_lock.png").is_file()


def test_the_windows_follow_the_errors_edge_by_edge(tmp_path):
    # the lock window's first edge and the step's last edge made the smaller ones: the figures move with them,
    # so each window's ends are the timeline's edges
    e = known_errors("A")
    e[A["lock_from"]], e[A["lock_from"] + 3] = 2 * PS, 8 * PS
    assert figures(post(write_run(tmp_path, "A", errors=e), "A"))["lock_err_ps"] == pytest.approx(8, abs=0.1)
    e[A["lock_from"] - 1] = 19 * PS                   # the edge before the window does not count
    assert figures(post(write_run(tmp_path, "A", errors=e), "A"))["lock_err_ps"] == pytest.approx(8, abs=0.1)
    e = known_errors("B")
    e[B["edges"] - 1], e[B["step_at"]] = -15 * PS, -40 * PS
    e[B["step_at"] - 1] = -11 * PS                    # B's last edge before the step is in its window
    got = figures(post(write_run(tmp_path, "B", errors=e), "B"))
    assert got["step_err_ps"] == pytest.approx(40, abs=0.1)
    assert got["lock_err_ps"] == pytest.approx(12, abs=0.1)


def test_the_trend_has_its_sign(tmp_path):
    e = known_errors("A")
    w = slice(A["lock_from"], A["step_at"])
    e[w] = (-10 + 2 * np.arange(10)) * PS       # rising 2 ps a period: +18 ps over the window's ten edges
    assert figures(post(write_run(tmp_path, "A", errors=e), "A"))["lock_drift_ps"] == pytest.approx(18, abs=0.05)
    e[w] = (10 - 1 * np.arange(10)) * PS
    assert figures(post(write_run(tmp_path, "A", errors=e), "A"))["lock_drift_ps"] == pytest.approx(-9, abs=0.05)
    # a flat window with one edge off at its end: the line through ten edges, not the end points (a step of 10
    # ps at the last edge moves the line's change by 10 x 4.5 / 82.5 x 9 = 4.909 ps)
    e[w] = 5 * PS
    e[A["step_at"] - 1] = 15 * PS
    assert figures(post(write_run(tmp_path, "A", errors=e), "A"))["lock_drift_ps"] == pytest.approx(4.909, abs=0.01)


def test_pulses_count_from_the_first_reference_edge(tmp_path):
    # a runt 2 ns before the first edge is the snapshot's start, not the timeline: it does not count
    assert figures(post(write_run(tmp_path, "A", runts=[TD0 - 2e-9]), "A"))["min_pulse_pct"] == pytest.approx(48, abs=0.5)
    for piece, at in (("A", TD0 + 0.5e-9), ("A", TD0 + (A["end_edge"] - 3) * TREF), ("B", TD0 + 20 * TREF),
                      ("C", TD0 + (C["end_edge"] - 3) * TREF)):
        got = figures(post(write_run(tmp_path, piece, runts=[at]), piece))
        assert 12 < got["min_pulse_pct"] < 22, (piece, at)


def test_a_run_cut_before_its_end_is_refused(tmp_path):
    # whole, a runt in the stopped-reference cycles gives about 17%; cut after the last edge, the file lacks it
    at = TD0 + (C["end_edge"] - 3) * TREF
    assert figures(post(write_run(tmp_path, "C", runts=[at]), "C"))["min_pulse_pct"] < 22
    assert refused(post(write_run(tmp_path, "C", runts=[at], cut=TD0 + C["edges"] * TREF), "C"))
    assert refused(post(write_run(tmp_path, "B", cut=t_end(B) - 2e-9), "B"))


def test_a_piece_whose_lock_flag_never_rises_gives_its_figures(tmp_path):
    # the logic's lock flag is not a row: its edge is left out, the piece passes
    run = post(write_run(tmp_path, "A", lock_at=None), "A")
    assert run.returncode == 0 and "lock_flag_edge" not in figures(run)
    assert figures(run)["lock_err_ps"] == pytest.approx(9, abs=0.1)


def test_a_piece_whose_outputs_never_run_gives_its_other_figures_and_fails(tmp_path):
    run = post(write_run(tmp_path, "A", on_at="never"), "A")
    got = figures(run)
    assert run.returncode == 1
    assert got["spur_periods"] == 0 and got["power_outputs_on_pct"] == 0
    assert "min_pulse_pct" not in got and "spur_dbc" not in got
    for name in ("start_err_ps", "lock_err_ps", "power_mw"):
        assert got[name] == pytest.approx(KNOWN["A"][name], abs=0.1), name
    assert "no min_pulse_pct" in run.stderr


def test_a_run_with_no_lor_flag_fails_and_names_it(tmp_path):
    run = post(write_run(tmp_path, "C", lor_after=None), "C")
    assert run.returncode == 1 and "lor_periods" not in figures(run) and "no lor_periods" in run.stderr
    assert figures(run)["lock_err_ps"] == pytest.approx(6, abs=0.1)


@pytest.mark.parametrize("column", ["d7", "d0", "p12", "fbv", "vcm", "lockv", "lorv", "en0v"])
def test_a_missing_column_is_refused(tmp_path, column):
    assert refused(post(write_run(tmp_path, "B", drop=[column]), "B"))


def test_a_reference_that_never_stops_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, "C", edges=C["end_edge"] + 1), "C"))


def test_a_reference_off_the_timeline_is_refused(tmp_path):
    assert refused(post(write_run(tmp_path, "B", moved=(B["step_at"] + 5, 30 * PS)), "B"))
    assert refused(post(write_run(tmp_path, "A", moved=(3, -30 * PS)), "A"))


def test_a_missing_run_is_refused(tmp_path):
    assert refused(post(tmp_path, "A"))


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "loop_wave.txt").write_text(" time refv fbv\n 0 0 0\n 1e-12 nan 0\n 2e-12 0 0\n")
    assert refused(post(tmp_path, "A"))


def test_an_unknown_piece_or_no_supply_is_refused(tmp_path):
    write_run(tmp_path, "A")
    assert refused(post(tmp_path, "D"))
    assert refused(post(tmp_path, "A", vdd=None))
    assert refused(post(tmp_path, "A", vdd="1,2"))


def test_the_spur_counts_only_periods_with_the_outputs_on(tmp_path):
    # the enable rises 2.5 periods into A's lock window: the spur is taken from the first edge a whole period
    # after it, 5 periods (edges lock_from + 4 .. step_at - 1), and still reads output 0's modulation
    got = figures(post(write_run(tmp_path, "A", on_at=A["lock_from"] + 2.5), "A"))
    assert got["spur_periods"] == 5
    assert got["spur_dbc"] == pytest.approx(20 * np.log10(BETA / 2), abs=0.5)
    # the enable rises 1.5 periods before the window's last edge: no period is left, and no spur figure
    run = post(write_run(tmp_path, "A", on_at=A["step_at"] - 2.5), "A")
    got = figures(run)
    assert got["spur_periods"] == 0 and "spur_dbc" not in got
