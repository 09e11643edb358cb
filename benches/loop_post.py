"""Figures of one piece of the transistor loop run (benches/loop.sp, run by the bench loop), from the
loop_wave.txt it writes.

A piece's timeline is the bench's (sim/loop_run.py, PIECES): `edges` reference edges at the PFD, T_REF apart,
DSTEP late from edge `step_at` on, none after them to the run's end 1 ns after the place of edge `end_edge`; its
lock window is edges `lock_from` .. `step_at` - 1. The first edge's time is the piece's own (the start it chose a
few ns in). Figures (each piece's; the bench prints them with the piece's prefix, a_, b_ or c_):
  start_err_ps      |fb - ref| at the first reference edge (the start state's error)
  lock_err_ps       the largest |fb - ref| over the lock window (A: its ten edges after the pull-in; B: its
                    edges before the step; C: its edges before the reference stops)
  lock_drift_ps     the change of the error across the lock window: its least-squares line's change from the
                    window's first edge to its last (a settled loop has none)
  lock_flag_edge    the logic's lock flag's first rise, in reference periods from the first edge (printed when
                    it rose: the flag is not a row)
  step_err_ps       the largest |fb - ref| over the step's edges (a piece with a step)
  lor_periods       reference periods from the last reference edge to the logic's lor flag (a piece whose
                    reference stops)
  min_pulse_pct     the narrowest high or low pulse of any output from the first reference edge to the end, as %
                    of 500 ps (the outputs are on from the preset's start: the logic's CTRL[2])
  power_mw          both supplies of the top over the lock window, its first edge to its last (locked, the ten
                    outputs and the monitor on; the logic's buffers have a supply of their own)
  power_outputs_on_pct  the share of that window with the outputs enabled
  spur_dbc          the larger reference sideband (2.0 GHz +- 100 MHz) of output 0 over the lock window's
                    reference periods (first edge to last) that begin a period or more after its enable rose; printed only when there
                    are SPUR_MIN_PERIODS or more (a piece whose outputs came on too late for it has no figure)
  spur_periods      the number of those periods
and writes loop_errors.txt (each edge's time and error) and loop_lock.png. Every check of the input fails the run
(WaveError): a column missing, the reference off the timeline, a waveform that stops before the run's end (ngspice
exits 0 when wrdata fails or a run stops early). A figure the piece can't give (a flag that never rose, outputs
that never ran) is named on stderr with its reason, the others are printed, and the script then exits 1 (the spur,
a stretch row, alone does not).
Usage: python3 benches/loop_post.py RUN_FOLDER PIECE    (PIECE: a name in sim/loop_run.py's PIECES; SIGNOFF_VDD
set, as signoff sets it)
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import lockmeas, waves  # noqa: E402
from sim.loop_run import DSTEP, PIECES, T_REF  # noqa: E402

OUTPUTS = [f"d{k}" for k in range(10)]
COLUMNS = ["time", "refv", "fbv", "vint", "vprop", "vcm", "p25", "p12", "lockv", "lorv", "holdv", "en0v"] + OUTPUTS
F_OUT, F_SPUR = 2.0e9, 100e6
SPUR_MIN_PERIODS = 4       # reference periods: four bins between the carrier and a sideband (lockmeas needs 3)


def read_run(folder):
    """The run's waveforms; refuses a file that lacks a column the figures need."""
    data = waves.read(Path(folder) / "loop_wave.txt")
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise waves.WaveError(f"loop_wave.txt lacks the column(s) {' '.join(missing)}")
    return data


def reference_edges(t, ref, vdd, line):
    """The reference's rising edges at the PFD, checked against the piece's timeline and the run's end."""
    edges, step_at, end_edge = line["edges"], line["step_at"], line["end_edge"]
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    if len(t_ref) != edges:
        raise waves.WaveError(f"the reference has {len(t_ref)} rising edges at the PFD, the timeline {edges}")
    grid = t_ref[0] + T_REF * np.arange(edges) + DSTEP * (np.arange(edges) >= step_at)
    if np.ptp(t_ref - grid) > 20e-12:
        raise waves.WaveError("the reference's edges do not follow the timeline of the loop bench")
    end = t_ref[0] + T_REF * end_edge + DSTEP * (end_edge >= step_at)
    if t[-1] < end:
        raise waves.WaveError(f"the waveform stops at {t[-1]:.6g} s, before the place of edge {end_edge} "
                              f"({end:.6g} s): the run did not reach its end")
    return t_ref


def piece_line(piece):
    """The timeline of a piece by name (sim/loop_run.py's PIECES)."""
    if piece not in PIECES:
        raise KeyError(f"no piece {piece!r}: the pieces are {' '.join(PIECES)}")
    return PIECES[piece]


def measure(folder, vdd, piece):
    """(figures, gaps, reference edge times, errors at them, the waveforms) of a piece's run folder.

    The timeline's figures (the errors, the power) need the whole run and refuse one that is not (WaveError). The
    figures of the logic's flags and the outputs need the flag or the pulses: a run whose lor flag never rose, or
    whose outputs never ran, still gives the others, and each figure it can't give is in gaps (name: reason)."""
    line = piece_line(piece)
    edges, step_at, lock_from = line["edges"], line["step_at"], line["lock_from"]
    data = read_run(folder)
    t = data["time"]
    t_ref = reference_edges(t, data["refv"], vdd, line)
    t_fb = waves.crossings(t, data["fbv"], vdd / 2, "rise")
    t_pair, errors = lockmeas.phase_errors(t_ref, t_fb)
    if len(t_pair) != edges:
        raise waves.WaveError(f"{edges - len(t_pair)} reference edges have no fb edge within half a period")
    lock0, lock1 = t_ref[lock_from] - 1e-9, t_ref[step_at - 1] + 1e-9
    figs = {"start_err_ps": lockmeas.start_error(t_pair, errors) * 1e12,
            "lock_err_ps": lockmeas.window_error(t_pair, errors, lock0, lock1, step_at - lock_from) * 1e12,
            "lock_drift_ps": lockmeas.trend(t_pair, errors, lock0, lock1, step_at - lock_from) * 1e12}
    if step_at < edges:
        figs["step_err_ps"] = lockmeas.window_error(t_pair, errors, t_ref[step_at] - 1e-9, t_ref[-1] + 1e-9,
                                                    edges - step_at) * 1e12
    gaps = {}
    try:
        figs["lock_flag_edge"] = (lockmeas.first_rise(t, data["lockv"], vdd / 2, t[0]) - t_ref[0]) / T_REF
    except waves.WaveError:
        pass                    # the logic's lock flag is not a row: printed when it rose
    if line["end_edge"] >= edges:
        try:
            figs["lor_periods"] = lockmeas.flag_periods(t, data["lorv"], vdd, t_ref[-1])
        except waves.WaveError:
            gaps["lor_periods"] = "the lor flag did not rise after the reference's last edge"
    outputs = {f"ck{name[1:]}": data[name] for name in OUTPUTS}
    try:
        figs["min_pulse_pct"] = lockmeas.min_pulse_pct(t, outputs, t_ref[0])
    except waves.WaveError as error:
        gaps["min_pulse_pct"] = f"the outputs did not run ({error})"
    figs["power_mw"] = lockmeas.mean_power(t, [data["p25"], data["p12"]], t_ref[lock_from], t_ref[step_at - 1]) * 1e3
    pwin = (t >= t_ref[lock_from]) & (t <= t_ref[step_at - 1])
    figs["power_outputs_on_pct"] = 100 * float(np.mean(data["en0v"][pwin] > vdd / 2))
    try:
        t_on = lockmeas.first_rise(t, data["en0v"], vdd / 2, t[0] - 1.0) if data["en0v"][0] <= vdd / 2 else t[0]
    except waves.WaveError:
        t_on = t_ref[step_at - 1] + T_REF      # never enabled: no period of the window has the outputs on
    last = step_at - 1
    first = next((k for k in range(lock_from, last) if t_ref[k] >= t_on + T_REF), last)
    # the spur's periods: from edge `first` to the window's last edge
    figs["spur_periods"] = last - first
    if figs["spur_periods"] >= SPUR_MIN_PERIODS:
        figs["spur_dbc"] = lockmeas.spur_dbc(t, data["d0"], t_ref[first], t_ref[last], F_OUT, F_SPUR)
    else:
        gaps["spur_dbc"] = (f"{figs['spur_periods']} lock-window periods with the outputs on "
                            f"(it needs {SPUR_MIN_PERIODS})")
    return figs, gaps, t_pair, errors, data


def report_gaps(gaps, who="loop_post"):
    """Each figure a run could not give, on stderr; True when there is one other than the spur (a stretch row)."""
    for name, why in gaps.items():
        print(f"{who}: no {name}: {why}", file=sys.stderr)
    return any(name != "spur_dbc" for name in gaps)


def signoff_vdd():
    """The corner's 1.2 V supply from SIGNOFF_VDD (set by signoff); refuses a missing or unparsed value."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise KeyError("SIGNOFF_VDD is unset: the corner's supply comes from signoff")
    vdd = float(text)
    if not 0.5 < vdd < 2.0:
        raise ValueError(f"SIGNOFF_VDD = {text} is not a 1.2 V supply")
    return vdd


def main(folder, piece):
    vdd = signoff_vdd()
    figs, gaps, t_pair, errors, data = measure(folder, vdd, piece)
    np.savetxt(Path(folder) / "loop_errors.txt", np.column_stack([t_pair, errors]), header="t_ref_s err_s")
    line = piece_line(piece)
    plot(Path(folder) / "loop_lock.png", data, t_pair, errors,
         window=(t_pair[line["lock_from"]], t_pair[line["step_at"] - 1]))
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 1 if report_gaps(gaps) else 0


def plot(path, data, t_pair, errors, model=None, title="opphase loop run (transistors, schematic, with the logic)",
         window=None):
    """The error at each edge (and the model's, when given as (times, errors)), vint and vprop - vcm, and the
    logic's flags (lock, lor, hold) with output 0's enable, each offset so that they do not overlap; window
    (t0, t1), the lock window's first and last edge, shaded."""
    os.environ.setdefault("MPLCONFIGDIR", "/tmp/opphase-mpl")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    fig, (top, mid, bottom) = plt.subplots(3, 1, figsize=(6, 5), dpi=80, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2, 1.4]})
    top.plot(t_pair * 1e6, errors * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    if window is not None:
        top.axvspan(window[0] * 1e6, window[1] * 1e6, color="tab:green", alpha=0.15, label="lock window")
    if model is not None:
        top.plot(model[0] * 1e6, model[1] * 1e12, "-", lw=0.8, label="model")
    if model is not None or window is not None:
        top.legend(fontsize=7)
    top.set_ylabel("fb - ref (ps)")
    top.axhline(0, color="grey", lw=0.5)
    top.set_title(title, fontsize=9)
    mid.plot(t * 1e6, data["vint"], lw=0.8, label="vint")
    mid.plot(t * 1e6, data["vprop"] - data["vcm"] + np.median(data["vint"]), lw=0.8,
             label="vprop - vcm (offset to vint's median)")
    mid.set_ylabel("V")
    mid.legend(fontsize=7)
    vmax = max(float(np.max(data["en0v"])), 1e-3)
    for k, (name, label) in enumerate((("en0v", "en0"), ("holdv", "hold"), ("lorv", "lor"), ("lockv", "lock"))):
        bottom.plot(t * 1e6, 1.5 * k + data[name] / vmax, lw=0.8, label=label)
    bottom.set_yticks([1.5 * k + 0.5 for k in range(4)], ["en0", "hold", "lor", "lock"], fontsize=7)
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise ValueError("usage: loop_post.py RUN_FOLDER PIECE")
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (ValueError, KeyError, OSError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
