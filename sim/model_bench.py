"""Command of the bench `model`: measure the blocks at the corner, run the loop model with the logic, print its figures.

Run by signoff (`signoff sim signoff/opphase.toml model --corner typ`) from the project's root, with the corner's
header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.

1. Blocks, on BLOCK_WORKERS cores at once (the ring bench is the longest, on one): benches/ring.sp,
   benches/pump.sp, benches/pfd.sp, benches/bias.sp, sim/lf.sp and sim/divchain.sp, each in blocks/NAME. Their
   outputs become the model's parameters (model/params.py), printed as `param_NAME = value`.
2. Cold start (model/loopmodel.py, the logic through d_cosim): reset released at RST_RELEASE; the reference
   runs from the start and stops at T_STOP (its last edge, a falling one, before it), and the run goes on
   for HOLD_S (20 us) more. Figures: lock_time_us (reset release to the lock that stays: the flag's last
   rise before the reference's last edge, from which it stays high to that edge), tap_err_pct (the trim's
   tap pair in the band the search chose, read from the model's ring while the logic forced them: the ring
   bench's tuning curves at the bias bench's tap voltages), holdover_pct (the largest drift of the ring's
   100 ns mean frequency from its locked value over the 20 us after the reference's last edge; the logic
   holds the pumps when it flags the loss). coldstart_cpu_s: the CPU seconds the simulator took to reach the
   lock flag (sampled at its progress reports). static_err_ps: the pfd's static phase error while locked (fb
   late positive), up's mean width less dn's over the STATIC_EDGES reference periods before the last rising edge,
   less the share that charged C_int as vint still drifted there (static_vint_drift_uv, over the span).
3. Closed loop (model/closedloop.py): a run of the model with the stand-in controller at the band and pc that
   the logic chose, from the locked state of run 2 (vint, vprop and the ring's phase at the reference edges),
   with phase tones on the reference, 0.25 to 5 MHz, the lowest below the response's peak. Figures: bw_mhz,
   peaking_db, peak_mhz, and each tone's |H| (tone_KHZ_db); a second run with the tones at twice their
   amplitude must give |H| at 0.25 MHz within closedloop.LIN_TOL_DB (lin_diff_db), or the figures are refused.
Exits non-zero when a simulation fails or a figure can't be measured (the figures that were measured are
printed first).
"""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import chain, closedloop, figures, loopmodel, params as mparams, waves  # noqa: E402
from sim import blocks  # noqa: E402

ROOT = blocks.ROOT
RST_RELEASE = 100e-9
FIRST_EDGE = 10e-9
T_STOP = 16.005e-6          # after the reference's falling edge at 16.005 us minus a quarter period
HOLD_S = figures.HOLD_S
# the samplers' clock-to-q, a design value ("The loop model", Structure): the sampler bench's q_delay_ns at typical
# (0.69 ns; 0.93 slow, 0.51 fast: signoff sim, 2026-12-20, schematic). The logic takes q on both edges of fb
# (clk): locked, fb's rising edge comes within picoseconds of the reference's and the falling one 5 ns after it,
# so any clock-to-q from a few ps to some 4.5 ns gives the logic the same samples; unlocked (the band search), it
# moves the edge at which a new code is first taken by at most one, the same for the start and the end of a
# reading. With 0.51 and 0.93 ns in its place (the typical set, 2026-12-21, model) the cold start kept its lock time
# (8.95, 8.94 us against 8.95), band, pc and taps; its detection time moved between 20.5 and 30.5 ns as with any
# sub-picosecond change of the run (docs: "The loop model", Results), so no bench is run for it. The sampler with
# degenerated latches reads 0.79 / 1.09 / 0.59 ns (typical / slow / fast; signoff sim, 2026-12-21, schematic),
# inside the few ps to 4.5 ns above: the model keeps 0.7 ns
MPD_Q = 0.7e-9
TONE_SETTLE = 3e-6


# the block benches run on this many cores at once: the ring bench (the longest: 378 / 371 / 536 s of CPU at typ /
# slow / fast on the load cells, signoff sim on 630e6c3, 2026-12-21) on one and the others in turn on the rest, so
# that the bench takes about the ring bench's time and the model's. A bench's entry may carry parameters for its
# run: the bias bench's powerup = 0 leaves out its power-up transient of the ring as the top loads it (376 to 531 s
# of CPU a corner: bc4a10b's bias bench, 2026-12-21), of which the model takes nothing
BLOCK_WORKERS = int(os.environ.get("MODEL_BENCH_WORKERS", "3"))
BLOCK_PLAN = [("ring", "benches/ring.sp", ["ring_failed_points", "ring_2g_bend_mhz"]),
              ("pump", "benches/pump.sp", ["offset_0p3_ps", "offset_0p6_ps", "offset_0p9_ps"]),
              ("pfd", "benches/pfd.sp", ["reset_delay_ps", "ref_up_ps", "fb_dn_ps"]),
              ("bias", "benches/bias.sp", [], {"powerup": 0}),
              ("lf", "sim/lf.sp", ["lf_cint_pf", "lf_rp_kohm", "lf_cp_pf"]),
              ("divchain", "sim/divchain.sp", [])]


def measure_blocks(folder, header, cells, vlog, log, workers=BLOCK_WORKERS):
    """Run the block benches (BLOCK_PLAN, on `workers` cores: the ring bench, the longest, on one and the others in
    turn on the rest); returns (the model's parameter dict, every bench's figures)."""
    b = Path(folder) / "blocks"
    start = time.monotonic()
    plan = [(entry[0], ROOT / entry[1], entry[2], entry[3] if len(entry) > 3 else None) for entry in BLOCK_PLAN]

    def one(item):
        name, deck, want, params = item
        figs, _, sec = blocks.run_bench(deck, b / name, header, cells, want, params=params)
        log(f"block bench {name}: {sec:.0f} s wall, {blocks.cpu_seconds(b / name):.0f} s CPU")
        return name, figs

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        figs = dict(pool.map(one, plan))
    if figs["ring"]["ring_failed_points"] != 0:
        raise mparams.ParamError("ring bench: some points had no whole periods to time")
    p = {"vlog": vlog, "mpd_q": MPD_Q}
    p.update(mparams.lf_params(figs["lf"]))
    p.update(mparams.ring_params(b / "ring" / "ring_table.txt", b / "ring" / "ring_prop.txt",
                                 figs["ring"]["ring_2g_bend_mhz"] * 1e6))
    p.update(mparams.pfd_params(figs["pfd"]))
    p.update(mparams.pump_params(figs["pump"], p["cint"], p["pfd_overlap"]))
    p.update(mparams.bias_params(figs["bias"], p["cint"]))
    p.update(mparams.divider_params(chain.delays(b / "divchain" / "divchain.txt", vlog)))
    log(f"block benches: {time.monotonic() - start:.0f} s in all")
    return p, figs


def ring_post_module():
    """benches/ring_post.py as a module."""
    return blocks.script("benches/ring_post.py")


BAND_FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct")


def band_figures(folder):
    """The specification's band rows from the ring bench run that this bench made for the model's tuning curves
    (folder/blocks/ring, measured by benches/ring_post.py as the ring bench's own post does), and its tuning-curve
    plot drawn there: (lines to print, {figure: value})."""
    post = ring_post_module()
    run = Path(folder) / "blocks" / "ring"
    try:
        lines, cv, cross = post.figures(run)
        post.plot(cv, run / "ring_tuning.png", cross, os.environ.get("SIGNOFF_CORNER", ""))
    except post.tuning.TuningError as error:
        raise mparams.ParamError(f"ring bench: {error}") from None
    values = mparams.figures("\n".join(lines))
    missing = [n for n in BAND_FIGURES if n not in values]
    if missing:
        raise mparams.ParamError(f"ring bench: ring_post gave no {' '.join(missing)}")
    return [f"ring bench: {ln}" if " = " not in ln else f"ring_{ln}" for ln in lines
            if not ln.startswith(BAND_FIGURES)] + [f"{n} = {values[n]:.5g}" for n in BAND_FIGURES], values


STATIC_EDGES = 100          # the static error's span: this many reference periods before the last rising edge


def static_span(rises, edges=STATIC_EDGES):
    """(t0, t1): the last `edges` whole reference periods before the last rising edge, from mid-period to
    mid-period (the pfd's pulses, at the rising edges, lie inside it whole)."""
    rises = np.asarray(rises, float)
    if len(rises) < edges + 1:
        raise figures.FigureError(f"the run has {len(rises)} reference edges, fewer than {edges + 1}")
    half = 0.5 / loopmodel.F_REF
    return float(rises[-edges - 1] - half), float(rises[-1] - half)


DRIFT_S = 50e-9             # vint's mean over this long at each end of the static span gives its drift there


def static_error(up_mean, dn_mean, vlog, dq=0.0, i_up=1.0, f_ref=loopmodel.F_REF):
    """The pfd's static phase error (s, fb late positive): the mean width of up less that of dn (from their means
    over whole reference periods; the model's pfd clocks ref and fb alike), less the share of it that charged
    C_int while the loop still settled: dq, the net charge per period that the span's vint drift took (C), over
    cp_int's up current i_up (A). What is left is where cp_int puts no net charge on vint."""
    if not vlog > 0 or not i_up > 0:
        raise figures.FigureError(f"vlog {vlog:.4g} V or the up current {i_up:.4g} A is not positive")
    return (up_mean - dn_mean) / vlog / f_ref - dq / i_up


def cold_edges(t_stop=T_STOP, hold_s=HOLD_S):
    """(the run's end, the reference's rising and falling edges) of a cold start."""
    t_end = t_stop + hold_s + 0.3e-6
    return (t_end,) + loopmodel.reference_edges(t_end, first=FIRST_EDGE, t_stop=t_stop)


def cold_start(folder, p, log, host_ops=()):
    """Run the cold start with the logic; returns (data, cpu seconds to each simulated time, the last edge). The
    run also prints its pfd outputs' and vint's means over static_span (cold_static reads them)."""
    t_end, rises, falls = cold_edges()
    t0, t1 = static_span(rises)
    ctl = loopmodel.logic_section(folder, p["vlog"], RST_RELEASE, host_ops)
    text = loopmodel.deck(folder, p, ctl, t_end, ics={"vint": 0.0, "vprop": p["vcm"], "vcm": p["vcm"]},
                          title="loop model: cold start with the logic",
                          averages=[("static_up", "upa", t0, t1), ("static_dn", "dna", t0, t1),
                                    ("static_va", "vint", t0, t0 + DRIFT_S),
                                    ("static_vb", "vint", t1 - DRIFT_S, t1)])
    data, sec, progress = loopmodel.run(folder, text, t_end, rises, falls, progress=True)
    log(f"cold start run: {sec:.0f} s wall, {progress[-1][1]:.0f} s CPU for {t_end * 1e6:.3g} us")
    return data, progress, float(rises[-1])


def cold_static(folder, p, rises):
    """(the static phase error in s, fb late positive, vint's drift in V over the span) of the cold start run in
    folder, over its static_span (rises: the run's reference rising edges)."""
    av = loopmodel.run_averages(folder, ["static_up", "static_dn", "static_va", "static_vb"])
    t0, t1 = static_span(rises)
    drift = (av["static_vb"] - av["static_va"]) * (t1 - t0) / (t1 - t0 - DRIFT_S)
    vint = (av["static_va"] + av["static_vb"]) / 2
    dq = p["cint"] * drift / ((t1 - t0) * loopmodel.F_REF)
    return static_error(av["static_up"], av["static_dn"], p["vlog"], dq, mparams.pump_point(p, "iiu", vint)), drift


def tone_run(folder, p, band, pc, state, log, amp_s=closedloop.AMP_S):
    """The closed loop's response with the stand-in at (band, pc) from the locked state, every tone amp_s (s);
    returns measure()'s dict."""
    tl = closedloop.tones(amp_s)
    t0, t1 = TONE_SETTLE, TONE_SETTLE + closedloop.WINDOW_S
    t_end = t1 + 0.2e-6
    c = state["ph0"] % figures.N
    # the divider toggles at the first rising edge of p0 it sees: at phase 0 in the cold start, at phase 1 when
    # the run starts at 0.5 <= ph0 < 1 (p0 low), and at t = 0 when it starts at 0 < ph0 < 0.5 (p0 high, which
    # the bridge takes as an edge). The reference moves by the whole ring cycles that keep the locked relation
    frac = max(c - math.floor(c), 1e-6)
    first = FIRST_EDGE + (math.floor(c) + (1 if frac >= 0.5 else 0)) / loopmodel.F_OUT
    rises, falls = loopmodel.reference_edges(t_end, first=first, tones=tl, t_mod=0.0)
    lv = {n: 0 for n in loopmodel.LEVEL_NETS}
    lv.update(en=1, b0=band & 1, b1=(band >> 1) & 1, b2=(band >> 2) & 1,
              pc0=pc & 1, pc1=(pc >> 1) & 1, pc2=(pc >> 2) & 1, pc3=(pc >> 3) & 1)
    ctl = loopmodel.standin([(0.0, lv)], p["vlog"])
    text = loopmodel.deck(folder, p, ctl, t_end, ph0=frac,
                          ics={"vint": state["vint"], "vprop": state["vprop"], "vcm": p["vcm"]},
                          title="loop model: closed-loop tones with the stand-in controller")
    data, sec, _ = loopmodel.run(folder, text, t_end, rises, falls)
    log(f"tone run: {sec:.0f} s wall for {t_end * 1e6:.3g} us")
    return closedloop.measure(data["time"], data["pherr"], tl, 0.0, first, t0, t1)


def figures_rises(data, name, vlog):
    """Times at which a level rises through half of vlog."""
    return list(waves.crossings(data["time"], data[name], vlog / 2, "rise"))


def code(data, names, t, vlog):
    """The integer code of logic levels at time t (names[0] the least bit)."""
    i = min(int(round(t / (data["time"][1] - data["time"][0]))), len(data["time"]) - 1)
    return sum(int(data[n][i] > vlog / 2) << k for k, n in enumerate(names))


def cpu_at(progress, t_sim):
    """CPU seconds at which the run reached simulated time t_sim (linear between progress reports)."""
    ts = [x for x, _ in progress]
    cs = [c for _, c in progress]
    if not ts or t_sim > ts[-1]:
        return None
    k = next(i for i, x in enumerate(ts) if x >= t_sim)
    if k == 0:
        return cs[0]
    return cs[k - 1] + (cs[k] - cs[k - 1]) * (t_sim - ts[k - 1]) / (ts[k] - ts[k - 1])


def signoff_vdd():
    """The corner's 1.2 V supply (SIGNOFF_VDD, which signoff sets); raises ParamError when it is unset or unparsed."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise mparams.ParamError("SIGNOFF_VDD is unset: the corner's supply comes from signoff")
    try:
        vdd = float(text)
    except ValueError:
        raise mparams.ParamError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise mparams.ParamError(f"SIGNOFF_VDD = {text} is not a 1.2 V supply")
    return vdd


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", help="a parameter file (.param m_* lines) in place of the block benches")
    args = ap.parse_args(argv)
    failed = []

    def log(msg):
        print(f"model: {msg}", flush=True)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/model/bench"))
        folder.mkdir(parents=True, exist_ok=True)
        vlog = signoff_vdd()
        if args.params:
            p = mparams.read_spice(Path(args.params).read_text())
        else:
            _, header, cells = blocks.environment()
            p, _ = measure_blocks(folder, header, cells, vlog, log)
            lines, _ = band_figures(folder)
            print("\n".join(lines), flush=True)
        (folder / "params.inc").write_text(mparams.spice(p))
        print("\n".join(mparams.report(p)), flush=True)
    except (blocks.BlockError, mparams.ParamError, chain.ChainError, waves.WaveError, OSError) as error:
        print(f"model: the model's parameters: {error}", file=sys.stderr)
        return 1

    # ---- cold start, trim, lock and holdover with the logic
    try:
        run = folder / "coldstart"
        data, progress, last_edge = cold_start(run, p, log)
        t_lock = figures.lock_time(data, RST_RELEASE, vlog, t_stop=last_edge) + RST_RELEASE
        print(f"lock_time_us = {(t_lock - RST_RELEASE) * 1e6:.4g}")
        cpu = cpu_at(progress, t_lock)
        if cpu is not None:
            print(f"coldstart_cpu_s = {cpu:.4g}")
        band = code(data, ["b0", "b1", "b2"], t_lock, vlog)
        pc = code(data, ["pc0", "pc1", "pc2", "pc3"], t_lock, vlog)
        print(f"band_chosen = {band}")
        print(f"pc_chosen = {pc}")
        err, pair, freqs = figures.trim_taps(figures.tap_readings(data, vlog), band)
        print(f"trim taps {pair[0]} and {pair[1]} in band {band}: {freqs[0] / 1e9:.5f} and {freqs[1] / 1e9:.5f} GHz")
        print(f"tap_err_pct = {err:.4g}")
        held = [x for x in figures_rises(data, "hold", vlog) if x > last_edge]
        if not held:
            raise figures.FigureError("the pumps were never held after the reference's last edge")
        print(f"hold_after_ns = {(held[0] - last_edge) * 1e9:.4g}")
        hold_pct, f_lock = figures.holdover(data, last_edge, held[0])
        print(f"locked_ghz = {f_lock / 1e9:.6g}")
        print(f"holdover_pct = {hold_pct:.4g}")
        e_static, drift = cold_static(run, p, cold_edges()[1])
        print(f"static_vint_drift_uv = {drift * 1e6:.4g}")
        print(f"static_err_ps = {e_static * 1e12:.4g}")
        state = figures.locked_state(data, last_edge - 2e-6, last_edge - 0.1e-6, FIRST_EDGE)
    except (loopmodel.ModelError, figures.FigureError, waves.WaveError) as error:
        print(f"model: cold start: {error}", file=sys.stderr)
        return 1

    # ---- the closed loop after the trim
    try:
        res = tone_run(folder / "tones", p, band, pc, state, log)
        for f, db in res["points"]:
            print(f"tone_{f / 1e3:.0f}khz_db = {db:.4g}")
        print(f"fit_misfit_pct = {100 * res['misfit']:.3g}")
        lin = tone_run(folder / "tones_lin", p, band, pc, state, log, amp_s=closedloop.LIN_AMP_S)
        print(f"lin_tone_{closedloop.LIN_TONE_HZ / 1e3:.0f}khz_db = "
              f"{dict(lin['points'])[closedloop.LIN_TONE_HZ]:.4g}")
        print(f"lin_bw_mhz = {lin['bw_hz'] / 1e6:.4g}")
        print(f"lin_peaking_db = {lin['peaking_db']:.4g}")
        print(f"lin_diff_db = {closedloop.linearity(res, lin):.3g}")
        if res["peak_hz"] is not None:
            print(f"peak_mhz = {res['peak_hz'] / 1e6:.4g}")
        print(f"bw_mhz = {res['bw_hz'] / 1e6:.4g}")
        print(f"peaking_db = {res['peaking_db']:.4g}")
    except (loopmodel.ModelError, closedloop.LoopError, waves.WaveError) as error:
        print(f"model: closed loop: {error}", file=sys.stderr)
        failed.append("closed loop")
    return 1 if failed else 0


if __name__ == "__main__":
    code = main()
    # the simulator's CPU time of the whole bench, for the README's table of the benches' time
    print(f"sim_cpu_s = {blocks.children_cpu_s():.1f}")
    sys.exit(code)
