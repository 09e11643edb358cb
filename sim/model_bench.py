"""Command of the bench `model`: measure the blocks at the corner, run the loop model with the logic, print its figures.

Run by signoff (`signoff sim signoff/opphase.toml model --corner typ`) from the project's root, with the corner's
header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.

1. Blocks, one after another on one core (the ring bench is the longest, 8 to 10 minutes): benches/ring.sp,
   benches/pump.sp, benches/pfd.sp, benches/bias.sp, sim/lf.sp and sim/divchain.sp, each in blocks/NAME. Their
   outputs become the model's parameters (model/params.py), printed as `param_NAME = value`.
2. Cold start (model/loopmodel.py, the logic through d_cosim): reset released at RST_RELEASE; the reference
   runs from the start and stops at T_STOP (its last edge, a falling one, before it), and the run goes on
   for HOLD_S (20 us) more. Figures: lock_time_us (reset release to the lock flag), tap_err_pct (the trim's
   tap pair in the band the search chose, read from the model's ring while the logic forced them: the ring
   bench's tuning curves at the bias bench's tap voltages), holdover_pct (the largest drift of the ring's
   100 ns mean frequency from its locked value over the 20 us after the reference's last edge; the logic
   holds the pumps when it flags the loss). coldstart_cpu_s: the CPU seconds the simulator took to reach the
   lock flag (sampled at its progress reports).
3. Closed loop (model/closedloop.py): a run of the model with the stand-in controller at the band and pc that
   the logic chose, from the locked state of run 2 (vint, vprop and the ring's phase at the reference edges),
   with phase tones on the reference. Figures: bw_mhz, peaking_db, and each tone's |H| (tone_KHZ_db).
Exits non-zero when a simulation fails or a figure can't be measured (the figures that were measured are
printed first).
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import chain, closedloop, figures, loopmodel, params as mparams, waves  # noqa: E402
from sim import blocks  # noqa: E402

ROOT = blocks.ROOT
RST_RELEASE = 100e-9
FIRST_EDGE = 10e-9
T_STOP = 16.005e-6          # after the reference's falling edge at 16.005 us minus a quarter period
HOLD_S = figures.HOLD_S
MPD_Q = 0.7e-9              # samplers' clock-to-q (ref2cml and mpd_sampler), a model value: see docs/model.md
TONE_SETTLE = 3e-6


def measure_blocks(folder, header, cells, vlog, log):
    """Run the block benches; returns the model's parameter dict."""
    b = Path(folder) / "blocks"
    start = time.monotonic()
    figs = {}
    plan = [("ring", ROOT / "benches/ring.sp", ["ring_failed_points"]),
            ("pump", ROOT / "benches/pump.sp", []),
            ("pfd", ROOT / "benches/pfd.sp", ["reset_delay_ps"]),
            ("bias", ROOT / "benches/bias.sp", []),
            ("lf", ROOT / "sim/lf.sp", ["lf_cint_pf", "lf_rp_kohm", "lf_cp_pf"]),
            ("divchain", ROOT / "sim/divchain.sp", [])]
    for name, deck, want in plan:
        figs[name], _, sec = blocks.run_bench(deck, b / name, header, cells, want)
        log(f"block bench {name}: {sec:.0f} s")
    if figs["ring"]["ring_failed_points"] != 0:
        raise mparams.ParamError("ring bench: some points had no whole periods to time")
    p = {"vlog": vlog, "mpd_q": MPD_Q}
    p.update(mparams.lf_params(figs["lf"]))
    p.update(mparams.ring_params(b / "ring" / "ring_table.txt", b / "ring" / "ring_prop.txt"))
    p.update(mparams.pump_params(figs["pump"], p["cint"]))
    p.update(mparams.pfd_params(figs["pfd"]))
    p.update(mparams.bias_params(figs["bias"], p["cint"]))
    p.update(mparams.divider_params(chain.delays(b / "divchain" / "divchain.txt", vlog)))
    log(f"block benches: {time.monotonic() - start:.0f} s in all")
    return p


def cold_start(folder, p, log, t_stop=T_STOP, hold_s=HOLD_S, host_ops=()):
    """Run the cold start with the logic; returns (data, cpu seconds to each simulated time, the last edge)."""
    t_end = t_stop + hold_s + 0.3e-6
    rises, falls = loopmodel.reference_edges(t_end, first=FIRST_EDGE, t_stop=t_stop)
    ctl = loopmodel.logic_section(folder, p["vlog"], RST_RELEASE, host_ops)
    text = loopmodel.deck(folder, p, ctl, t_end, ics={"vint": 0.0, "vprop": p["vcm"], "vcm": p["vcm"]},
                          title="loop model: cold start with the logic")
    data, sec, progress = loopmodel.run(folder, text, t_end, rises, falls, progress=True)
    log(f"cold start run: {sec:.0f} s wall, {progress[-1][1]:.0f} s CPU for {t_end * 1e6:.3g} us")
    return data, progress, float(rises[-1])


def tone_run(folder, p, band, pc, state, log):
    """The closed loop's response with the stand-in at (band, pc) from the locked state; returns measure()'s dict."""
    tl = closedloop.tones()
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
        vlog = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        if args.params:
            p = mparams.read_spice(Path(args.params).read_text())
        else:
            _, header, cells = blocks.environment()
            p = measure_blocks(folder, header, cells, vlog, log)
        (folder / "params.inc").write_text(mparams.spice(p))
        print("\n".join(mparams.report(p)), flush=True)
    except (blocks.BlockError, mparams.ParamError, chain.ChainError, waves.WaveError, OSError) as error:
        print(f"model: the model's parameters: {error}", file=sys.stderr)
        return 1

    # ---- cold start, trim, lock and holdover with the logic
    try:
        run = folder / "coldstart"
        data, progress, last_edge = cold_start(run, p, log)
        t_lock = figures.lock_time(data, RST_RELEASE, vlog) + RST_RELEASE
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
        print(f"bw_mhz = {res['bw_hz'] / 1e6:.4g}")
        print(f"peaking_db = {res['peaking_db']:.4g}")
    except (loopmodel.ModelError, closedloop.LoopError, waves.WaveError) as error:
        print(f"model: closed loop: {error}", file=sys.stderr)
        failed.append("closed loop")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
