"""Command of the bench `loop`: the whole analog top as transistors with the logic acting, in three pieces of one
timeline side by side, and the loop model on the step piece's timeline; prints the loop's figures.

Run by signoff (`signoff sim signoff/opphase.toml loop --corner typ`, `make loop CORNER=typ`) from the project's
root, with the corner's header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.

1. The pre-stage (prestage): the blocks' measurements that plan the pieces, and the model's calibration with the
   logic at the corner: a dict with the model's parameters ("p", the keys that model/loopmodel.py's deck and
   sim/loop_run.py's plan and model_run read), the band and pc that the logic chose ("band", "pc"), vint of
   2.0 GHz in that band ("vint_cal", V), refbuf's rising delay ("dref", s), figures to print ("figures") and
   the simulator's CPU seconds ("cpu_s"); "static_err_s", the transistors' static phase error (their PFD and
   pumps driven as the top drives them), when it measures it.
2. The plan (sim/loop_run.py, plan): each piece's start state from the loop's linear model and the model at the
   corner, and A's envelope under the plan's errors (start_envelope).
3. The pieces (sim/loop_run.py, PIECES), each one ngspice run of benches/loop.sp from the supply ramp, side by
   side on loop_run.WORKERS cores: A, the start error pulled in and a ten-edge lock window; B, the settled loop,
   its edges before the 50 ps step, the step and its 20 edges; C, the settled loop with the outputs on, its
   locked edges and the reference stopped for 8 cycles. Each is measured by benches/loop_post.py.
4. The model on B's timeline from B's own start (the error at its first edge, the ring's offset from vint alone
   over its edges before the step, vprop - vcm at its first edge), and the agreement over the step's 20 edges.
Figures (loop_figures): start_err_ps (A's first edge), lock_err_ps (the larger of A's ten-edge lock window after
its pull-in and B's edges before its step), drift_ps (the larger change of the error across those two windows),
lor_periods (C), min_pulse_pct (the narrowest over the three pieces), power_mw and spur_dbc (C's locked edges),
agree_pct (B against the model); each piece's own with its prefix (a_, b_, c_).
Exits non-zero when a simulation fails or a figure can't be taken (printing what it could first).
"""

import argparse
import concurrent.futures
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import chain, figures, lockmeas, loop_design, loopmodel, params as mparams, waves  # noqa: E402
from sim import blocks, loop_run, model_bench  # noqa: E402

ROOT = blocks.ROOT
# the calibration's cold start (the model with the logic): the reference runs to here, the model bench's own stop
# (its lock time at slow is 12.4 us, the whole run of e46b08e, and the state is read over the 2 us after lock)
CAL_STOP = model_bench.T_STOP
CAL_READ = 2.2e-6
# the pre-stage's block benches on two cores: the ring bench (about 19 CPU minutes at typical) on one, the others
# in turn (about 16 together) on the other
LOOP_BLOCK_WORKERS = int(os.environ.get("LOOP_BLOCK_WORKERS", "2"))
REFBUF = [("refbuf", "benches/refbuf.sp", ["delay_rise_ps"])]


def loop_post_module():
    """benches/loop_post.py as a module."""
    return blocks.script("benches/loop_post.py")


def calibrate(folder, p, log):
    """The model's cold start with the logic, to its lock and CAL_READ beyond: (lock time, band, pc, tap pair,
    locked state, CPU s)."""
    data, progress, _ = model_bench.cold_start(folder, p, log, t_stop=CAL_STOP, hold_s=0.0)
    vlog = p["vlog"]
    t_lock = figures.lock_time(data, model_bench.RST_RELEASE, vlog) + model_bench.RST_RELEASE
    if t_lock > CAL_STOP - CAL_READ:
        raise figures.FigureError(f"the calibration locked at {t_lock * 1e6:.3g} us, too late to read its state "
                                  f"before {CAL_STOP * 1e6:.4g} us")
    band = model_bench.code(data, ["b0", "b1", "b2"], t_lock, vlog)
    pc = model_bench.code(data, ["pc0", "pc1", "pc2", "pc3"], t_lock, vlog)
    _, pair, _ = figures.trim_taps(figures.tap_readings(data, vlog), band)
    state = figures.locked_state(data, t_lock + 0.1e-6, CAL_STOP - 0.1e-6, model_bench.FIRST_EDGE)
    cpu = progress[-1][1] if progress else 0.0
    return t_lock, band, pc, pair, state, cpu


def prestage(folder, header, cells, vlog, log, params=None):
    """The pre-stage (the module docstring's item 1): the block benches (sim/model_bench.py's BLOCK_PLAN and
    refbuf) and the model's calibration. params: a parameter dict in place of the block benches (a development
    run's; refbuf is simulated all the same). Raises on a failed run."""
    folder = Path(folder)
    cpu = 0.0
    if params is not None:
        p = dict(params)
        figs = {}
        bfigs, _, _ = blocks.run_bench(ROOT / REFBUF[0][1], folder / "blocks" / "refbuf", header, cells,
                                       REFBUF[0][2])
        figs["refbuf"] = bfigs
    else:
        p, figs = model_bench.measure_blocks(folder, header, cells, vlog, log, extra=REFBUF,
                                             workers=LOOP_BLOCK_WORKERS)
    for run in sorted((folder / "blocks").iterdir()):
        cpu += blocks.cpu_seconds(run)
    dref = mparams.need(figs["refbuf"], "delay_rise_ps", "refbuf") * 1e-12
    t_lock, band, pc, pair, state, cal_cpu = calibrate(folder / "calibration", p, log)
    cpu += cal_cpu
    shown = {"cal_lock_us": (t_lock - model_bench.RST_RELEASE) * 1e6, "cal_band": band, "cal_pc": pc,
             "cal_tap_lo": pair[0], "cal_vint_v": state["vint"], "cal_dvprop_mv": (state["vprop"] - p["vcm"]) * 1e3,
             "refbuf_delay_rise_ps": dref * 1e12}
    return {"p": p, "band": band, "pc": pc, "vint_cal": state["vint"], "dref": dref, "figures": shown, "cpu_s": cpu}


def loop_figures(a, b, c):
    """The bench's figures from pieces A's, B's and C's (loop_post's names; {} for a piece without figures): the
    rows' own and each piece's with its prefix.

    start_err_ps is A's (its first edge); lock_err_ps the larger of A's window after its pull-in and B's edges
    before its step, drift_ps the larger magnitude of those two windows' drifts (lock_drift_ps: the change of
    the error across the window); lor_periods, the power and the spur are C's (its locked edges, the outputs on,
    then the reference stopped); min_pulse_pct the narrowest of the three pieces'. A figure that needs a piece it
    lacks is left out."""
    out = {}
    for tag, figs in (("a", a), ("b", b), ("c", c)):
        out.update({f"{tag}_{name}": value for name, value in figs.items()})
    if "start_err_ps" in a:
        out["start_err_ps"] = a["start_err_ps"]
    for name in ("lor_periods", "power_mw", "power_outputs_on_pct", "spur_dbc", "spur_periods"):
        if name in c:
            out[name] = c[name]
    if "lock_err_ps" in a and "lock_err_ps" in b:
        out["lock_err_ps"] = max(a["lock_err_ps"], b["lock_err_ps"])
    if "lock_drift_ps" in a and "lock_drift_ps" in b:
        out["drift_ps"] = max(abs(a["lock_drift_ps"]), abs(b["lock_drift_ps"]))
    if all("min_pulse_pct" in x for x in (a, b, c)):
        out["min_pulse_pct"] = min(a["min_pulse_pct"], b["min_pulse_pct"], c["min_pulse_pct"])
    return out


def vint_offset(t_pair, errors, data, k_prop, edges):
    """The ring's offset from vint alone (Hz) over a piece's first `edges` reference edges: the ring's mean
    frequency there from the error's least-squares slope (fb's period is N ring periods: an error that grows by
    d per reference period is a ring slow by d / T_REF of 2.0 GHz), less K_prop x the mean of vprop - vcm over the
    same span."""
    if edges < 2 or len(t_pair) < edges:
        raise waves.WaveError(f"the ring's offset needs {max(edges, 2)} reference edges, the piece has {len(t_pair)}")
    slope = np.polyfit(np.asarray(t_pair[:edges]), np.asarray(errors[:edges]), 1)[0]
    f_ring = -slope * loop_design.F_REF * loop_design.N
    t = data["time"]
    span = (t >= t_pair[0]) & (t <= t_pair[edges - 1])
    if span.sum() < 2:
        raise waves.WaveError("the ring's offset's span holds fewer than two time points")
    dv = float(np.trapezoid((data["vprop"] - data["vcm"])[span], t[span]) / (t[span][-1] - t[span][0]))
    return float(f_ring - k_prop * dv)


def model_comparison(folder, p, band, pc, plan, err_b, log):
    """The model on piece B's timeline from B's own start, and the agreement: (the model's errors at B's edges,
    agree_pct). The model starts settled at the error that B's first edge read: its settled vprop - vcm and
    ring offset (the plan's), its PFD taking every reference edge later by that error less its own settled error
    (model_run's pfd_shift), so that it too sits where B sits and the two differ by what their loops do."""
    line = loop_run.PIECES["B"]
    start = {"e0": float(err_b[0]), "f_off": plan["B"]["fofft"], "dv": plan["B"]["dvt"]}
    _, m_err, _ = loop_run.model_run(folder, p, band, pc, start, log, line["edges"], line["step_at"],
                                     line["end_edge"], pfd_shift=float(err_b[0]) - plan["e_s"])
    agree = lockmeas.step_agreement(m_err, err_b, line["step_at"] - 1, loop_run.STEP_EDGES, loop_run.DSTEP)
    return m_err, agree


def envelope_table(p, band, pc, vint, pulls=range(10, 23, 2)):
    """Lines of A's envelope (sim/loop_run.py, start_envelope) at each pull-in length, from a parameter dict at a
    band, pc and vint: the analysis that sets A_PULL."""
    values = loop_run.loop_values(p, band, pc, vint)
    lag = p.get("prop_lag", loop_run.PROP_LAG)
    _, taus = loop_run.lag_start(values, loop_run.E0_PLAN, lag, loop_run.KICK_LEAD)
    lines = [f"band {band}, pc {pc}, vint {vint:.4f} V: K_int {values['k_int'] / 1e6:.4g} MHz/V, K_prop "
             f"{values['k_prop'] / 1e6:.4g} MHz/V, I_int {values['i_int'] * 1e6:.4g} uA, I_prop "
             f"{values['i_prop'] * 1e6:.4g} uA; modes {', '.join(f'{x * 1e9:.4g}' for x in taus)} ns",
             f"start {loop_run.E0_PLAN * 1e12:.0f} ps, the slow modes without a share, the proportional path's lag "
             f"{lag * 1e9:.3g} ns; the plan's errors: each gain and the kick {loop_run.PLAN_TOL * 100:g}%, the ring "
             f"{loop_run.RING_MISS_HZ / 1e3:g} kHz, the lag {loop_run.PROP_LAG_TOL * 1e9:.3g} ns",
             "pull-in edges | worst |deviation| in the window, ps | worst drift across it, ps | with no error, ps"]
    for pull in pulls:
        env = loop_run.start_envelope(values, loop_run.E0_PLAN, pull, loop_run.A_WINDOW, lag=lag)
        lines.append(f"{pull} | {env['worst_s'] * 1e12:.3g} | {env['drift_s'] * 1e12:.3g} | "
                     f"{env['nominal_s'] * 1e12:.3g}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", help="a parameter file (.param m_* lines) in place of the pre-stage's block "
                                     "benches: development runs only")
    ap.add_argument("--envelope", nargs=3, metavar=("BAND", "PC", "VINT"),
                    help="print A's envelope at each pull-in length from --params at BAND, PC and VINT (V), and "
                         "run nothing")
    args = ap.parse_args(argv)
    if args.envelope:
        if not args.params:
            ap.error("--envelope needs --params")
        p = mparams.read_spice(Path(args.params).read_text())
        print("\n".join(envelope_table(p, int(args.envelope[0]), int(args.envelope[1]), float(args.envelope[2]))))
        return 0

    def log(msg):
        print(f"loop: {msg}", flush=True)

    t0 = time.monotonic()
    times = {}
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    try:
        vlog = model_bench.signoff_vdd()
        _, header, cells = blocks.environment()
        params = mparams.read_spice(Path(args.params).read_text()) if args.params else None
        pre = prestage(folder / "pre", header, cells, vlog, log, params=params)
        p, band, pc = pre["p"], pre["band"], pre["pc"]
        (folder / "params.inc").write_text(mparams.spice(p))
        for name, value in pre["figures"].items():
            print(f"{name} = {value:.6g}")
        if "static_err_s" in pre:
            print(f"static_err_ps = {pre['static_err_s'] * 1e12:.4g}")
    except (blocks.BlockError, mparams.ParamError, chain.ChainError, waves.WaveError, loopmodel.ModelError,
            figures.FigureError, OSError) as error:
        print(f"loop: the pre-stage: {error}", file=sys.stderr)
        return 1
    times["prestage"] = (time.monotonic() - t0, pre["cpu_s"])
    post = loop_post_module()
    try:
        t1 = time.monotonic()
        plan = loop_run.plan(p, band, pc, pre["vint_cal"], folder / "plan", log, static_err=pre.get("static_err_s"))
        env = plan["envelope"]
        print(f"settled_err_ps = {plan['e_s'] * 1e12:.4g}")
        print(f"plan_settled_err_ps = {plan['e_set'] * 1e12:.4g}")
        if plan["model_a_edges"] is not None:
            print(f"model_pull_in_edges = {plan['model_a_edges']}")
        print(f"modes_ns = {' '.join(f'{x * 1e9:.4g}' for x in plan['taus'])}")
        print(f"a_plan_worst_ps = {env['worst_s'] * 1e12:.4g}")
        print(f"a_plan_drift_ps = {env['drift_s'] * 1e12:.4g}")
        print(f"a_plan_nominal_ps = {env['nominal_s'] * 1e12:.4g}")
        for name in loop_run.PIECES:
            tag = name.lower()
            print(f"{tag}_plan_e0_ps = {plan[name]['e0t'] * 1e12:.4g}")
            print(f"{tag}_plan_offset_ppm = {plan[name]['fofft'] / 2e3:.4g}")
            print(f"{tag}_plan_dvprop_mv = {plan[name]['dvt'] * 1e3:.4g}")
            print(f"{tag}_vint_model_v = {plan[name]['vint0']:.6g}")
        ics = loop_run.replica_ics(folder / "op", header, cells, plan["A"]["vint0"])
        times["plan"] = (time.monotonic() - t1, None)
        ctrl = loop_run.ctrl_reset(band, pc)
        delays = {"dly5": p["dly_d5"], "dref": pre["dref"]}

        def piece(name):
            figs_, wall_, cpu_ = loop_run.piece_run(folder / name, header, cells, plan, ics, delays, ctrl, name)
            log(f"piece {name}: {wall_ / 60:.1f} minutes wall, {cpu_ / 60:.1f} minutes CPU")
            return figs_, wall_, cpu_
        log(f"the pieces {' '.join(loop_run.PIECES)}: {loop_run.WORKERS} ngspice runs at once")
        with concurrent.futures.ThreadPoolExecutor(max_workers=loop_run.WORKERS) as pool:
            futures = {name: pool.submit(piece, name) for name in loop_run.PIECES}
            runs = {}
            for name, fut in futures.items():
                try:
                    runs[name] = fut.result()
                except loop_run.LoopError as error:
                    print(f"loop: {error}", file=sys.stderr)
                    failed = True
        for name, (_, wall_, cpu_) in runs.items():
            times[f"piece_{name}"] = (wall_, cpu_)
        measured = {}
        for name, (rfigs, _, _) in runs.items():
            tag = name.lower()
            print(f"{tag}_preset_ring_ppm = {(rfigs['preset_ring_hz'] / 2e9 - 1) * 1e6:.4g}")
            print(f"{tag}_preset_offset_ppm = {rfigs['preset_offset_hz'] / 2e3:.4g}")
            print(f"{tag}_preset_dvprop_mv = {rfigs['preset_dvprop_v'] * 1e3:.4g}")
            print(f"{tag}_trim_mv = {rfigs['preset_trim_v'] * 1e3:.4g}")
            print(f"{tag}_kick_mv = {rfigs['preset_kick_v'] * 1e3:.4g}")
            try:
                pf, gaps, t_pair, errs, data = post.measure(folder / name, vlog, name)
            except waves.WaveError as error:
                print(f"loop: piece {name}: {error}", file=sys.stderr)
                failed = True
                continue
            t_fb = waves.crossings(data["time"], data["fbv"], vlog / 2, "rise")
            print(f"{tag}_fb_prediction_ps = {(float(t_fb[0]) - rfigs['preset_fb_predicted_s']) * 1e12:.4g}")
            dv_first = float(np.interp(t_pair[0], data["time"], data["vprop"] - data["vcm"]))
            print(f"{tag}_first_dvprop_mv = {dv_first * 1e3:.4g}")
            f_start = None
            if name != "A":
                # the settled pieces' ring, read over their first edges (A's start moves too fast for it)
                span = loop_run.PIECES[name]["step_at"]
                f_start = vint_offset(t_pair, errs, data, plan["values"]["k_prop"], span)
                print(f"{tag}_start_offset_ppm = {f_start / 2e3:.4g}")
                print(f"{tag}_miss_ppm = {(f_start - plan[name]['fofft']) / 2e3:.4g}")
            failed = post.report_gaps(gaps, f"loop: piece {name}") or failed
            measured[name] = (pf, t_pair, errs, data, dv_first, f_start)
        for name, value in loop_figures(*(measured[n][0] if n in measured else {} for n in ("A", "B", "C"))).items():
            print(f"{name} = {value:.6g}")
        m_err = None
        if "B" in measured:
            err_b = measured["B"][2]
            t3 = time.monotonic()
            m_err, agree = model_comparison(folder / "model", p, band, pc, plan, err_b, log)
            times["model"] = (time.monotonic() - t3, None)
            print(f"model_pre_err_ps = {np.max(np.abs(m_err[:loop_run.PIECES['B']['step_at']])) * 1e12:.4g}")
            print(f"agree_pct = {agree:.4g}")
        for name, (pf, t_pair, errs, data, _, _) in measured.items():
            with_model = name == "B" and m_err is not None
            cols = [t_pair, errs] + ([m_err] if with_model else [])
            np.savetxt(folder / name / "loop_errors.txt", np.column_stack(cols),
                       header="t_ref_s err_s" + (" model_err_s" if with_model else ""))
            line = loop_run.PIECES[name]
            post.plot(folder / f"loop_{name}.png", data, t_pair, errs, model=(t_pair, m_err) if with_model else None,
                      title=f"opphase loop, piece {name} (transistors, schematic, with the logic)",
                      window=(t_pair[line["lock_from"]], t_pair[line["step_at"] - 1]))
        if set(measured) != set(loop_run.PIECES):
            failed = True
    except (loop_run.LoopError, loopmodel.ModelError, figures.FigureError, waves.WaveError, blocks.BlockError,
            mparams.ParamError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        failed = True
    finally:
        times["total"] = (time.monotonic() - t0, None)
        for name, (wall, cpu) in times.items():
            print(f"time_{name}_min = {wall / 60:.3g}")
            if cpu is not None:
                print(f"cpu_{name}_min = {cpu / 60:.3g}")
        child = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_all_min = {(child.ru_utime + child.ru_stime) / 60:.3g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
