"""Figures of the transistor loop run (benches/loop.sp, run by the bench loop), from the loop_wave.txt it writes.

The timeline is the bench's (sim/loop_run.py): EDGES reference edges at the PFD, T_REF apart, DSTEP late from
edge STEP_AT on, none after them to the run's end 1 ns after the place of edge END_EDGE; the lock window is
edges LOCK_FROM .. STEP_AT - 1. The first edge's time is the run's own (the start it chose at 81 ns). Figures:
  start_err_ps      |fb - ref| at the first reference edge (the start state's error)
  lock_err_ps       the largest |fb - ref| over the lock window
  lock_drift_ps     the error's least-squares trend over the lock window, its change from the window's first
                    edge to its last (a settled loop has none)
  lock_flag_edge    the logic's lock flag's first rise, in reference periods from the first edge
  lock_flag_ok      1 when the lock flag has risen by the lock window's last edge and stays high from its rise to
                    the step, else 0
  step_err_ps       the largest |fb - ref| over the step's edges
  lor_periods       reference periods from the last reference edge to the logic's lor flag
  min_pulse_pct     the narrowest high or low pulse of any output from t = 0 to the end, as % of 500 ps (the
                    outputs start disabled, held, and the logic enables them through their retimed enables)
  power_mw          both supplies of the top over the step's edges (locked, the outputs on since the lock flag;
                    the logic's buffers have a supply of their own)
  power_outputs_on_pct  the share of that window with the outputs enabled
  spur_dbc          the larger reference sideband (2.0 GHz +- 100 MHz) of output 0 over the lock window's
                    reference periods that begin a period or more after its enable rose (the outputs start off
                    and the logic turns them on at its lock flag); printed only when there are SPUR_MIN_PERIODS
                    or more, so that a run whose outputs came on too late for it has no figure (its row fails)
  spur_periods      the number of those periods
and writes loop_errors.txt (each edge's time and error) and loop_lock.png. Every check of the input fails the run
(WaveError): a column missing, the reference off the timeline, a waveform that stops before the run's end (ngspice
exits 0 when wrdata fails or a run stops early), so the stopped-reference cycles are always measured. A whole run
in which the logic's lock flag, its lor flag or the outputs' enable never rose still prints every other figure
(lock_flag_ok 0 when the lock flag never rose); each figure it can't give is named on stderr with its reason, and
the script then exits 1 (the spur, a stretch row, alone does not).
Usage: python3 benches/loop_post.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import lockmeas, waves  # noqa: E402
from sim.loop_run import DSTEP, EDGES, END_EDGE, LOCK_FROM, STEP_AT, T_REF  # noqa: E402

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


def reference_edges(t, ref, vdd):
    """The reference's rising edges at the PFD, checked against the timeline and the run's end."""
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    if len(t_ref) != EDGES:
        raise waves.WaveError(f"the reference has {len(t_ref)} rising edges at the PFD, the timeline {EDGES}")
    grid = t_ref[0] + T_REF * np.arange(EDGES) + DSTEP * (np.arange(EDGES) >= STEP_AT)
    if np.ptp(t_ref - grid) > 20e-12:
        raise waves.WaveError("the reference's edges do not follow the timeline of the loop bench")
    end = t_ref[0] + T_REF * END_EDGE + DSTEP
    if t[-1] < end:
        raise waves.WaveError(f"the waveform stops at {t[-1]:.6g} s, before the place of edge {END_EDGE} "
                              f"({end:.6g} s): the run did not reach its end")
    return t_ref


def measure(folder, vdd):
    """(figures, gaps, reference edge times, errors at them, the waveforms) of a run folder.

    The timeline's figures (the errors, the power) need the whole run and refuse one that is not (WaveError). The
    figures of the logic's flags and the outputs need the flag or the pulses: a run whose lock flag, lor flag or
    enable never rose, or whose outputs never ran, still gives the others, and each figure it can't give is in
    gaps (name: reason), with lock_flag_ok 0 when the lock flag never rose."""
    data = read_run(folder)
    t = data["time"]
    t_ref = reference_edges(t, data["refv"], vdd)
    t_fb = waves.crossings(t, data["fbv"], vdd / 2, "rise")
    t_pair, errors = lockmeas.phase_errors(t_ref, t_fb)
    if len(t_pair) != EDGES:
        raise waves.WaveError(f"{EDGES - len(t_pair)} reference edges have no fb edge within half a period")
    lock0, lock1 = t_ref[LOCK_FROM] - 1e-9, t_ref[STEP_AT] - 1e-9
    figs = {"start_err_ps": lockmeas.start_error(t_pair, errors) * 1e12,
            "lock_err_ps": lockmeas.window_error(t_pair, errors, lock0, lock1, STEP_AT - LOCK_FROM) * 1e12,
            "lock_drift_ps": lockmeas.trend(t_pair, errors, lock0, lock1, STEP_AT - LOCK_FROM) * 1e12,
            "step_err_ps": lockmeas.window_error(t_pair, errors, t_ref[STEP_AT] - 1e-9, t_ref[-1] + 1e-9,
                                                 EDGES - STEP_AT) * 1e12}
    gaps = {}
    try:
        t_lock = lockmeas.first_rise(t, data["lockv"], vdd / 2, t[0])
    except waves.WaveError:
        t_lock = None
        gaps["lock_flag_edge"] = "the lock flag never rose"
        figs["lock_flag_ok"] = 0.0
    if t_lock is not None:
        figs["lock_flag_edge"] = (t_lock - t_ref[0]) / T_REF
        held = (t > t_lock + 0.1e-9) & (t <= t_ref[STEP_AT])
        figs["lock_flag_ok"] = float(t_lock <= t_ref[STEP_AT - 1] and np.all(data["lockv"][held] > vdd / 2))
    try:
        figs["lor_periods"] = lockmeas.flag_periods(t, data["lorv"], vdd, t_ref[-1])
    except waves.WaveError:
        gaps["lor_periods"] = "the lor flag did not rise after the reference's last edge"
    outputs = {f"ck{name[1:]}": data[name] for name in OUTPUTS}
    try:
        figs["min_pulse_pct"] = lockmeas.min_pulse_pct(t, outputs, t[0])
    except waves.WaveError as error:
        gaps["min_pulse_pct"] = f"the outputs did not run ({error})"
    figs["power_mw"] = lockmeas.mean_power(t, [data["p25"], data["p12"]], t_ref[STEP_AT], t_ref[-1]) * 1e3
    pwin = (t >= t_ref[STEP_AT]) & (t <= t_ref[-1])
    figs["power_outputs_on_pct"] = 100 * float(np.mean(data["en0v"][pwin] > vdd / 2))
    try:
        t_on = lockmeas.first_rise(t, data["en0v"], vdd / 2, t[0])
    except waves.WaveError:
        t_on = t_ref[STEP_AT]      # never enabled: no period of the lock window has the outputs on
    first = next((k for k in range(LOCK_FROM, STEP_AT) if t_ref[k] >= t_on + T_REF), STEP_AT)
    figs["spur_periods"] = STEP_AT - first
    if figs["spur_periods"] >= SPUR_MIN_PERIODS:
        figs["spur_dbc"] = lockmeas.spur_dbc(t, data["d0"], t_ref[first], t_ref[STEP_AT], F_OUT, F_SPUR)
    else:
        gaps["spur_dbc"] = (f"{figs['spur_periods']} lock-window periods with the outputs on "
                            f"(it needs {SPUR_MIN_PERIODS})")
    return figs, gaps, t_pair, errors, data


def report_gaps(gaps, who="loop_post"):
    """Each figure a run could not give, on stderr; True when there is one other than the spur (a stretch row)."""
    for name, why in gaps.items():
        print(f"{who}: no {name}: {why}", file=sys.stderr)
    return any(name != "spur_dbc" for name in gaps)


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    figs, gaps, t_pair, errors, data = measure(folder, vdd)
    np.savetxt(Path(folder) / "loop_errors.txt", np.column_stack([t_pair, errors]), header="t_ref_s err_s")
    plot(Path(folder) / "loop_lock.png", data, t_pair, errors)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 1 if report_gaps(gaps) else 0


def plot(path, data, t_pair, errors, model=None):
    """The error at each edge (and the model's, when given as (times, errors)), vint and vprop - vcm."""
    os.environ.setdefault("MPLCONFIGDIR", "/tmp/opphase-mpl")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    top.plot(t_pair * 1e6, errors * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    if model is not None:
        top.plot(model[0] * 1e6, model[1] * 1e12, "-", lw=0.8, label="model")
        top.legend(fontsize=7)
    top.set_ylabel("fb - ref (ps)")
    top.axhline(0, color="grey", lw=0.5)
    top.set_title("opphase loop run (transistors, schematic, with the logic)", fontsize=9)
    bottom.plot(t * 1e6, data["vint"], lw=0.8, label="vint")
    bottom.plot(t * 1e6, data["vprop"] - data["vcm"] + np.median(data["vint"]), lw=0.8,
                label="vprop - vcm (offset to vint's median)")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (ValueError, KeyError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
