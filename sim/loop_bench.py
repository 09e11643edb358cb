"""Command of the bench `loop`: the whole analog top as transistors with the logic acting, in three pieces of one
timeline side by side, and the loop model on the step piece's timeline; prints the loop's figures.

Run by signoff (`signoff sim signoff/opphase.toml loop --corner typ`, `make loop CORNER=typ`) from the project's
root, with the corner's header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.

1. The pre-stage (sim/loop_prestage.py, measure): the short block runs that plan the pieces at the corner (the ring
   loaded as in the top at the taps about 2.0 GHz, the pfd and both pumps driven as the top drives them, the loop
   filter, the divider chain): a one-band, one-pc parameter set for the model ("p"), the band and pc that the
   logic's own rules take on the transistor ring ("band", "pc"), vint of 2.0 GHz ("vint_cal", V), refbuf's rising
   delay ("dref", s), the transistors' static error and the state they settle to ("static_err_s", "settled_err_s",
   "settled_dv_v"), figures to print ("figures") and the simulator's CPU seconds ("cpu_s"); prestage_inputs takes
   and checks what the bench uses of it.
2. The plan (sim/loop_run.py, plan): each piece's start state from the loop's linear model and the model at the
   corner, and A's envelope under the plan's errors (start_envelope).
3. The pieces (sim/loop_run.py, PIECES), each one ngspice run of benches/loop.sp from the supply ramp, side by
   side on loop_run.WORKERS cores: A, the start error pulled in and a ten-edge lock window; B, the settled loop,
   its edges before the 50 ps step, the step and its 20 edges; C, the settled loop with the outputs on, its
   locked edges and the reference stopped for 8 cycles. Each is measured by benches/loop_post.py.
4. The model on B's timeline, started settled at the error of B's first edge (model_comparison), and the
   agreement over the step's 20 edges.
At its end it prints sim_cpu_s, the CPU seconds of every simulator run it made (sim/blocks.py, children_cpu_s), and
each part's CPU and wall minutes (cpu_*_min, time_*_min: the pre-stage, each piece, the whole command).
Figures (loop_figures): start_err_ps (A's first edge), lock_err_ps (the larger of A's ten-edge lock window after
its pull-in and B's edges before its step), drift_ps (the larger change of the error across those two windows),
lor_periods (C), min_pulse_pct (the narrowest over the three pieces), power_mw and spur_dbc (C's locked edges),
agree_pct (B against the model); each piece's own with its prefix (a_, b_, c_).
Exits non-zero when a simulation fails or a figure can't be taken (printing what it could first).
"""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures, lockmeas, loop_design, loopmodel, params as mparams, waves  # noqa: E402
from sim import blocks, loop_prestage, loop_run, model_bench  # noqa: E402

ROOT = blocks.ROOT
# what the bench takes from the pre-stage's dict (sim/loop_prestage.py, measure), and from its parameter set
PRESTAGE_KEYS = ("p", "band", "pc", "vint_cal", "dref", "static_err_s", "settled_err_s", "settled_dv_v", "figures",
                 "cpu_s")
PARAM_KEYS = ("dly_d5", "vcm", "rp", "cp", "cint", "rprop", "vlog")


def loop_post_module():
    """benches/loop_post.py as a module."""
    return blocks.script("benches/loop_post.py")


def prestage_inputs(pre):
    """What the bench takes from the pre-stage's dict (sim/loop_prestage.py, measure), checked: {"p", "band", "pc",
    "vint_cal" (V), "dref" (s), "static_err_s", "settled_err_s" (s, fb late positive), "settled_dv_v" (V), "figures",
    "cpu_s"}. Raises LoopError when a key, or a parameter the pieces' preset reads (PARAM_KEYS), is missing, or a
    value is not a finite number (band and pc whole)."""
    missing = [k for k in PRESTAGE_KEYS if k not in pre]
    if missing:
        raise loop_run.LoopError(f"the pre-stage gave no {' '.join(missing)}")
    p = pre["p"]
    missing = [k for k in PARAM_KEYS if k not in p]
    if missing:
        raise loop_run.LoopError(f"the pre-stage's parameter set has no {' '.join(missing)}")
    out = {"p": dict(p), "figures": dict(pre["figures"])}

    def number(key):
        value = pre[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise loop_run.LoopError(f"the pre-stage's {key} is {value!r}, not a finite number")
        return value
    for key in ("band", "pc"):
        value = number(key)
        if int(value) != value:
            raise loop_run.LoopError(f"the pre-stage's {key} {value!r} is not a whole number")
        out[key] = int(value)
    for key in ("vint_cal", "dref", "static_err_s", "settled_err_s", "settled_dv_v", "cpu_s"):
        out[key] = float(number(key))
    return out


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
    agree_pct). The model starts settled at the error that B's first edge read: its own settled vprop - vcm and
    ring offset (the plan's model run, dv_s and f_s), its PFD taking every reference edge later by that error less
    its own settled error (model_run's pfd_shift), so that it too sits where B sits and the two differ by what
    their loops do."""
    line = loop_run.PIECES["B"]
    start = {"e0": float(err_b[0]), "f_off": plan["f_s"], "dv": plan["dv_s"]}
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
    ap.add_argument("--params", help="with --envelope: a parameter file (.param m_* lines, as the bench writes its "
                                     "pre-stage's into its run folder, params.inc)")
    ap.add_argument("--envelope", nargs=3, metavar=("BAND", "PC", "VINT"),
                    help="print A's envelope at each pull-in length from --params at BAND, PC and VINT (V), and "
                         "run nothing")
    args = ap.parse_args(argv)
    if args.envelope or args.params:
        if not (args.params and args.envelope):
            ap.error("--envelope and --params go together")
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
        pre = prestage_inputs(loop_prestage.measure(folder / "pre", header, cells, vlog, log))
        p, band, pc = pre["p"], pre["band"], pre["pc"]
        (folder / "params.inc").write_text(mparams.spice(p))
        for name, value in pre["figures"].items():
            print(f"{name} = {value:.6g}")
    except (loop_prestage.PrestageError, loop_run.LoopError, blocks.BlockError, mparams.ParamError,
            OSError) as error:
        print(f"loop: the pre-stage: {error}", file=sys.stderr)
        return 1
    times["prestage"] = (time.monotonic() - t0, pre["cpu_s"])
    post = loop_post_module()
    try:
        t1 = time.monotonic()
        plan = loop_run.plan(p, band, pc, pre["vint_cal"], folder / "plan", log, static_err=pre["settled_err_s"],
                             static_dv=pre["settled_dv_v"])
        env = plan["envelope"]
        print(f"settled_err_ps = {plan['e_s'] * 1e12:.4g}")
        print(f"settled_dvprop_mv = {plan['dv_s'] * 1e3:.4g}")
        print(f"plan_settled_err_ps = {plan['e_set'] * 1e12:.4g}")
        print(f"plan_settled_dvprop_mv = {plan['dv_set'] * 1e3:.4g}")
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
    return 1 if failed else 0


if __name__ == "__main__":
    code = main()
    # the simulator's CPU time of the whole bench (every child: the pre-stage's runs, the pieces, the model's runs,
    # Icarus), for the README's table of the benches' time
    print(f"sim_cpu_s = {blocks.children_cpu_s():.1f}")
    sys.exit(code)
