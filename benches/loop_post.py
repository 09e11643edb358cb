"""Figures of the transistor loop run (benches/loop.sp), from the loop_wave.txt that it writes.

Prints start_err_ps, lock_err_ps, step_err_ps (largest error after the 50 ps step), min_pulse_pct (from the
reference's first edge to the end: before it the outputs belong to the power-up) and power_mw,
and writes loop_lock.png (phase error, vint and vprop - vcm against time). The reference's timeline below is
the deck's (benches/loop.sp: edges every tref, the step of dstep from edge STEP_AT, EDGES edges in all, then
none for the run's last cycles, to the place of edge END_EDGE); the first edge's time is the deck's preset (td0),
read from the run. The script checks every reference edge against that timeline and fails if they differ, so a
changed deck can't be measured with a stale one. It also fails on an incomplete run: a column of COLUMNS
missing, or a waveform that stops before the place of edge END_EDGE (ngspice exits 0 when wrdata fails or a
run stops early), so the pulses of the stopped-reference cycles are always measured.
Usage: python3 benches/loop_post.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import lockmeas, waves  # noqa: E402

TREF, DSTEP = 10e-9, 50e-12
EDGES, LOCK_FROM, STEP_AT = 60, 30, 40
END_EDGE = 67     # the run ends 1 ns after the place of this edge (edges 60..67 missing: the reference stopped)
OUTPUTS = [f"d{k}" for k in range(10)]
COLUMNS = ["time", "ref", "fbv", "vint", "vprop", "vcm", "p25", "p12"] + OUTPUTS


def read_run(folder):
    """The run's waveforms; refuses a file that lacks a column the figures need."""
    data = waves.read(Path(folder) / "loop_wave.txt")
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise waves.WaveError(f"loop_wave.txt lacks the column(s) {' '.join(missing)}")
    return data


def reference_edges(t, data, vdd):
    """The reference's rising edges at the PFD, checked against the deck's timeline and the run's end."""
    t_ref = waves.crossings(t, data["ref"], vdd / 2, "rise")
    if len(t_ref) != EDGES:
        raise waves.WaveError(f"the reference has {len(t_ref)} rising edges at the PFD, the timeline {EDGES}")
    grid = t_ref[0] + TREF * np.arange(EDGES) + DSTEP * (np.arange(EDGES) >= STEP_AT)
    lag = t_ref - grid
    if np.ptp(lag) > 20e-12:
        raise waves.WaveError("the reference's edges do not follow the timeline of benches/loop.sp")
    end = t_ref[0] + TREF * END_EDGE + DSTEP
    if t[-1] < end:
        raise waves.WaveError(f"the waveform stops at {t[-1]:.6g} s, before the place of edge {END_EDGE} "
                              f"({end:.6g} s): the run did not reach its end")
    return t_ref


def main(folder):
    data = read_run(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t = data["time"]
    t_ref = reference_edges(t, data, vdd)
    t_fb = waves.crossings(t, data["fbv"], vdd / 2, "rise")
    t_pair, errors = lockmeas.phase_errors(t_ref, t_fb)
    start = lockmeas.start_error(t_pair, errors)
    lock = lockmeas.window_error(t_pair, errors, t_ref[LOCK_FROM] - 1e-9, t_ref[STEP_AT] - 1e-9, STEP_AT - LOCK_FROM)
    step = lockmeas.window_error(t_pair, errors, t_ref[STEP_AT] - 1e-9, t_ref[-1] + 1e-9, EDGES - STEP_AT)
    outputs = {f"ck{name[1:]}": data[name] for name in OUTPUTS}
    pulse = lockmeas.min_pulse_pct(t, outputs, t_ref[0])
    power = lockmeas.mean_power(t, [data["p25"], data["p12"]], t_ref[LOCK_FROM], t_ref[STEP_AT])
    np.savetxt(Path(folder) / "loop_errors.txt", np.column_stack([t_pair, errors]), header="t_ref_s err_s")
    plot(Path(folder) / "loop_lock.png", t, data, t_pair, errors)
    print(f"start_err_ps = {start * 1e12:.4g}")
    print(f"lock_err_ps = {lock * 1e12:.4g}")
    print(f"step_err_ps = {step * 1e12:.4g}")
    print(f"min_pulse_pct = {pulse:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")


def plot(path, t, data, t_pair, errors):
    os.environ.setdefault("MPLCONFIGDIR", "/tmp/opphase-mpl")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    top.plot(t_pair * 1e6, errors * 1e12, ".-", ms=2, lw=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.axhline(0, color="grey", lw=0.5)
    top.set_title("opphase loop run (transistors, schematic)", fontsize=9)
    bottom.plot(t * 1e6, data["vint"], lw=0.8, label="vint")
    bottom.plot(t * 1e6, data["vprop"] - data["vcm"] + np.median(data["vint"]), lw=0.8,
                label="vprop - vcm (offset to vint's median)")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (ValueError, KeyError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
