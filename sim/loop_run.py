"""The bench loop's runs: the transistor loop (benches/loop.sp) with the logic acting, in pieces of the timeline
side by side, and the loop model on the step piece's timeline from the same start state; the preset that they
start from and the comparison of the two.

The preset is a state of the loop, from the model's calibration at the corner (its cold start with the logic):
  band, pc   the logic's choice (the band search and the bandwidth trim), into the logic's control register
             as its reset value (CTRL_RESET, preset bit and outputs-on bit set: sim/loop_wrap.sv), so that the
             logic leaves reset with the loop closed and the ten outputs enabled;
  vint       piece A (the pull-in): the model ring's 2.0 GHz point in that band (the ring bench's curve),
             moved by the offset that gives the loop's slowest mode no share of the start state with E0_PLAN of
             start error; piece B (the step): the model's locked state (the ring at 2.0 GHz with the locked
             vprop - vcm). Both are trimmed on the transistors: a probe run of the deck to its preset check
             (99 ns) times the ring at piece A's vint, and each piece's vint moves by the offset's miss from the
             plan over K_int (trim_vint). Without it the transistor ring at typical ran 174 ppm faster than the
             model's plan (a development run of commit eee200a, 2026-12-21), which moved both pieces' start
             errors to the ends of their ranges;
  vprop      vcm plus the piece's planned vprop - vcm (it relaxes to vcm over rp x cp before the piece starts);
  e0         the start error at the PFD (fb late), chosen by the piece itself at 99 ns from the ring it times
             there: the e0 that, with that ring offset and vprop - vcm, leaves the slowest mode no share
             about the piece's planned state, held to the piece's e0 range.
The slowest mode is that of the loop's linear model (model/loop_design.py's state matrix) at the corner's values:
K_int the model ring's slope at the preset vint, K_prop = rprop K_int, I_int and I_prop the pump bench's mean
up and dn currents at that vint and pc, C_int, rp and cp the loop filter's (sim/lf.sp). Its left eigenvector w
gives the mode's share w . (e0, f_int offset, vprop - vcm); the rule sets it to zero:
  e0 = e0c + e0a f_off + e0b dv,  e0a = -w1 / w0,  e0b = -w2 / w0.
Each piece is one run of benches/loop.sp from the supply ramp (PIECES, reference edges at the PFD T_REF apart,
edge 0 each piece's start):
  A  the start error to the lock window: A_SETTLE edges of pull-in, then the LOCK_EDGES-edge lock window
     (lock_err_ps, the power and the spur over it, the outputs on since the preset's start);
  B  the settled state to the step and the stopped reference: B_PRE edges from the locked state, the 50 ps
     step for STEP_EDGES edges (model_agreement's 20 cycles), then STOP_EDGES edges missing (lor_flag).
"""

import concurrent.futures
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model import loop_design, loopmodel, params as mparams, waves
from sim import blocks

ROOT = blocks.ROOT
DECK = ROOT / "benches" / "loop.sp"
WRAPPER = ROOT / "sim" / "loop_wrap.sv"
OP_DECK = ROOT / "sim" / "loop_op.sp"
T_REF = 10e-9
DSTEP = 50e-12
# the pieces' timelines (reference edges at the PFD from each piece's edge 0). A: with the slowest mode given no
# share, the linear model at typical (band 4, pc 10, vint 0.630 V: the model bench's blocks at typical,
# development run of 2026-12-21) keeps modes of 23 and 111 ns, which bring 300 ps to 20 ps by edge 33; the
# transistors, faster there than the model, were under 10 ps from about edge 31 in the single-run bench's
# development run of 74744b1 at typical (2026-12-20), so the lock window is edges 32 to 41.
# B: ten edges from the locked state before the step, the step's 20 edges, the reference's 8 missing cycles
A_SETTLE, LOCK_EDGES = 32, 10
B_PRE, STEP_EDGES, STOP_EDGES = 10, 20, 8
PIECES = {
    "A": {"edges": A_SETTLE + LOCK_EDGES, "step_at": A_SETTLE + LOCK_EDGES, "end_edge": A_SETTLE + LOCK_EDGES - 1,
          "lock_from": A_SETTLE},
    "B": {"edges": B_PRE + STEP_EDGES, "step_at": B_PRE, "end_edge": B_PRE + STEP_EDGES + STOP_EDGES - 1,
          "lock_from": 0},
}
E0_PLAN, E0_MIN, E0_MAX = 300e-12, 255e-12, 600e-12    # piece A's start error: planned, least, most
B_E0_SPAN = 40e-12          # piece B's start error is held within this of the model's settled error
SETTLED_EDGES, TAIL_FROM, SETTLED_TAIL = 300, 80, 100   # the model's long runs: edges, the slow tail's first
                                                        # edge, and the settled error's last edges
# the source's start to ref_in's half-supply crossing: half the 200 ps edge, and the 50 Ohm into the pad's
# 100 fF and refbuf's input (105.3 ps in the loop runs of 2026-12-19); the reference's PFD arrival also takes
# refbuf's rising delay, from the refbuf bench at the corner
DSRC = 105e-12
T_MEAS, T_REL_MIN = 99e-9, 100e-9    # benches/loop.sp's tmeas and trelmin
PH0 = 0.75                 # the model ring's phase at t = 0 (cycles): p0 low
# the model's largest time step on the timeline: its divider's bridge puts fb's edges on the analog time points,
# so that the edges carry up to a step of quantization (the model bench's 50 ps made a 30 ps sawtooth in the
# PFD's error, and a settled error 20 ps off the ring's phase); at 5 ps it is within +-3 ps
MODEL_TMAX = 5e-12
RUN_TIMEOUT = 4 * 3600     # a stop for a hung simulator, far past a piece's own time
# the bench's simulator runs at once: signoff runs the three corners of a bench side by side, each with up to
# this many ngspice runs of its own (the pieces)
WORKERS = int(os.environ.get("LOOP_WORKERS", "0")) or max(1, min(len(PIECES), (os.cpu_count() or 1) // 3))

class LoopError(RuntimeError):
    """A loop run that failed, or a preset or comparison that can't be made."""


# ---- the preset ---------------------------------------------------------------------------------------------

def ctrl_reset(band, pc):
    """CTRL's value for the preset mode with band and pc (bit 0 preset, bit 2 outputs on in the preset, [6:4] band,
    [11:8] pc)."""
    if not (0 <= band <= 7 and 0 <= pc <= 15):
        raise LoopError(f"band {band} or pc {pc} is out of range")
    return 1 | 4 | (band << 4) | (pc << 8)


def pump_int(p, v):
    """cp_int's mean up and dn current (A) at vint v: the model's parabolas (model/va/pumps_lf.va)."""
    x = (min(max(v, 0.3), 0.9) - 0.6) / 0.3

    def par(a3, a6, a9):
        return a6 + 0.5 * (a9 - a3) * x + 0.5 * (a9 + a3 - 2 * a6) * x * x
    return 0.5 * (par(p["iiu3"], p["iiu6"], p["iiu9"]) + par(p["iid3"], p["iid6"], p["iid9"]))


def pump_prop(p, pc):
    """cp_prop's mean up and dn current (A) at code pc: pc = 0 and each bit's weight (the pump bench)."""
    total = 0.0
    for side in "ud":
        total += p[f"ip{side}0"] + sum(p[f"ip{side}{bit}"] for k, bit in enumerate((1, 2, 4, 8)) if pc >> k & 1)
    return total / 2


def ring_point(p, band, f_target):
    """vint (V) at which the model ring's curve in `band` gives f_target (Hz) with vprop on vcm."""
    coef = mparams.ring_curves(p)[band]
    v = np.linspace(p["vlo"], p["vhi"], 6001)
    f = mparams.curve(coef, v)
    if not (f[0] <= f_target <= f[-1]) or np.any(np.diff(f) <= 0):
        raise LoopError(f"band {band}'s curve does not reach {f_target / 1e9:.6g} GHz inside "
                        f"{p['vlo']:.3g} .. {p['vhi']:.3g} V")
    k = int(np.searchsorted(f, f_target))
    lo, hi = v[k - 1], v[k]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mparams.curve(coef, mid) < f_target else (lo, mid)
    return (lo + hi) / 2


def loop_values(p, band, pc, vint):
    """The loop's linear values at the corner (loop_design's names) at the preset's band, pc and vint."""
    k_int = float(mparams.slope(mparams.ring_curves(p)[band], vint))
    return {"n": loop_design.N, "k_int": k_int, "k_prop": p["rprop"] * k_int, "i_int": pump_int(p, vint),
            "i_prop": pump_prop(p, pc), "r": p["rp"], "c_int": p["cint"], "c_p": p["cp"]}


def slow_rule(values):
    """(e0a in s/Hz, e0b in s/V, the slow mode's time constant in s): e0 = e0a f_off + e0b dv gives the loop's
    slowest mode no share of the start state (phase error e0 at the PFD, fb late; ring offset f_off from vint
    alone; dv = vprop - vcm)."""
    a = loop_design._state_matrix(values)
    lam, left = np.linalg.eig(a.T)
    k = int(np.argmin(np.abs(lam.real)))
    if abs(lam[k].imag) > 1e-6 * abs(lam[k].real) or lam[k].real >= 0:
        raise LoopError(f"the loop's slowest mode is not a decaying real one ({lam[k]:.4g} /s)")
    w = left[:, k].real
    if abs(w[0]) < 1e-30:
        raise LoopError("the slow mode does not see the start error")
    return -w[1] / w[0], -w[2] / w[0], -1 / lam[k].real


def tail_share(errors, tail_from=TAIL_FROM, settled=SETTLED_TAIL):
    """(the slow tail's mean distance from the settled error, the settled error) of a long run's errors (s)."""
    errors = np.asarray(errors, float)
    e_s = float(np.mean(errors[-settled:]))
    return float(np.mean(errors[tail_from:len(errors) - settled])) - e_s, e_s


def plan(p, band, pc, vint_cal, dv_cal, folder, log, workers=2):
    """The preset's values (dict) for the pieces: piece A's vint0 and start-error rule, piece B's.

    The state with no slow-mode share is found in the model itself, at the corner: two long runs of the model
    (SETTLED_EDGES reference edges, no step) from E0_PLAN of start error, with the ring preset at two offsets
    near the linear model's (loop_design's state matrix, from the same values), give the slow tail's mean
    distance from the settled error (edges TAIL_FROM on, against the last SETTLED_TAIL); the tail is linear in
    the offset, and f_plan is where it is zero. The settled error e_s (the pumps' mismatch and the PFD's
    overlap set it) is the runs' last SETTLED_TAIL edges'. About f_plan the linear model gives the rule's
    slopes: e0 = E0_PLAN + e0a (f_off - f_plan) + e0b dv (dv = vprop - vcm), i.e. e0c = E0_PLAN - e0a f_plan.
    Piece B starts from the model's locked state: vprop - vcm at dv_cal (the calibration's), the ring from vint
    alone at f_s = -K_prop dv_cal (2.0 GHz in all), e_s of error; its rule is the same about that state:
    e0c = e_s - e0a f_s - e0b dv_cal."""
    values = loop_values(p, band, pc, vint_cal)
    e0a, e0b, tau = slow_rule(values)
    f1 = E0_PLAN / e0a
    offs = [f1, 1.25 * f1]

    def one(k):
        _, err, _ = model_run(Path(folder) / f"offset{k}", p, band, pc, {"e0": E0_PLAN, "f_off": offs[k], "dv": 0.0},
                              log, edges=SETTLED_EDGES, step_at=SETTLED_EDGES, end_edge=SETTLED_EDGES)
        return tail_share(err)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        (ta, e_s), (tb, _) = list(pool.map(one, range(2)))
    if tb == ta:
        raise LoopError("the model's slow tail does not move with the ring's preset offset")
    f_plan = offs[0] - ta * (offs[1] - offs[0]) / (tb - ta)
    f_s = -values["k_prop"] * dv_cal
    a = {"vint0": ring_point(p, band, 2e9 + f_plan), "f_plan": f_plan, "dv0": 0.0,
         "e0c": E0_PLAN - e0a * f_plan, "e0min": E0_MIN, "e0max": E0_MAX}
    b = {"vint0": ring_point(p, band, 2e9 + f_s), "f_plan": f_s, "dv0": dv_cal,
         "e0c": e_s - e0a * f_s - e0b * dv_cal, "e0min": e_s - B_E0_SPAN, "e0max": e_s + B_E0_SPAN}
    return {"A": a, "B": b, "vcm0": p["vcm"], "f_off_linear": f1, "e0a": e0a, "e0b": e0b, "e_s": e_s,
            "tails": (ta, tb), "tau_slow": tau, "values": values}


# ---- the transistor runs -------------------------------------------------------------------------------------

def compile_logic(folder, ctrl, name="loop_ctrl.vvp"):
    """logic/*.sv in sim/loop_wrap.sv, CTRL_RESET = ctrl, compiled by iverilog into folder/name."""
    sources = sorted((ROOT / "logic").glob("*.sv"))
    if not sources:
        raise LoopError("no logic: logic/*.sv is missing")
    Path(folder).mkdir(parents=True, exist_ok=True)
    image = Path(folder) / name
    cmd = (["iverilog", "-g2012", "-o", str(image), "-s", "loop_wrap", f"-Ploop_wrap.CTRL_RESET={ctrl}",
            str(WRAPPER)] + [str(s) for s in sources])
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise LoopError(f"iverilog failed: {done.stderr.strip()}")
    return image


def replica_ics(folder, header, cells, vint0):
    """The pumps' replica amplifiers' outputs at the corner (sim/loop_op.sp, vint held at vint0): {vbnp, vbni}."""
    text = OP_DECK.read_text().replace("{VINT0}", f"{vint0:.6f}")
    deck = Path(folder) / "loop_op_deck.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    figs, _, _ = blocks.run_bench(deck, Path(folder) / "op", header, cells, ["vbnp_v", "vbni_v"])
    return {"vbnp": figs["vbnp_v"], "vbni": figs["vbni_v"]}


def preset_lines(pre, ics, delays, piece, probe=False):
    """loop_preset.inc of a piece (its name in PIECES, whose preset is pre[piece]; probe: the run ends at its preset
    check): the .param lines that benches/loop.sp reads from its run folder."""
    rule, line = pre[piece], PIECES[piece]
    tlast = T_REL_MIN + 6e-9 + (line["end_edge"] + 2) * T_REF
    vals = {"vint0": rule["vint0"], "vprop0": pre["vcm0"] + rule["dv0"], "vcm0": pre["vcm0"], "vbnp": ics["vbnp"],
            "vbni": ics["vbni"], "kprop": pre["values"]["k_prop"], "e0a": pre["e0a"], "e0b": pre["e0b"],
            "e0c": rule["e0c"], "e0min": rule["e0min"], "e0max": rule["e0max"], "dly5": delays["dly5"],
            "dref": delays["dref"], "dsrc": DSRC, "nedge": line["edges"], "stepat": line["step_at"],
            "lastedge": line["end_edge"], "tlast": tlast, "probe": int(probe)}
    lines = [f"* the loop run's preset, piece {piece}{' (probe)' if probe else ''} (sim/loop_run.py)"]
    lines += [f".param {k}={v:.12g}" for k, v in vals.items()]
    return "\n".join(lines) + "\n"


# what ngspice prints at each of the deck's stops (`stop when`, then `resume`): the condition, a doAnalyses line
# (at the first stop ngspice-45 words its pause as "Too many iterations without convergence") and the
# interruption; no failure, and taken out before the log is checked
_STOPS = re.compile(r"^\d+: condition met: stop +when time > \S+\s*\n(doAnalyses: [^\n]*\n)?\s*\n?"
                    r"(tran )?simulation interrupted\s*$", re.MULTILINE)
PIECE_ECHO = ("preset_ring_hz", "preset_dvprop_v", "preset_offset_hz", "preset_e0_wanted_s", "preset_e0_set_s",
              "preset_trel_s", "preset_fb_predicted_s", "preset_td0_s", "run_end_s")


def ngspice(folder, deck, timeout=RUN_TIMEOUT):
    """Run `ngspice -b deck` in folder (output in run.log); returns (exit code, wall s, CPU s of the simulator)."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise LoopError("no SPICE_USERINIT_DIR: the kit's start-up file (its OSDI models) comes from signoff")
    start = time.monotonic()
    code, _, _, cpu = blocks.run_child(["ngspice", "-b", deck], folder, dict(os.environ, ROOT=str(ROOT)), timeout,
                                       log=Path(folder) / "run.log")
    if code is None:
        raise LoopError(f"{Path(folder) / deck}: ngspice ran past {timeout} s")
    return code, time.monotonic() - start, cpu


def piece_run(folder, header, cells, pre, ics, delays, ctrl, piece, probe=False):
    """Write benches/loop.sp with its includes into folder and run it as a piece (or as a probe, to its preset
    check); returns (its echoed preset figures, wall s, CPU s). Raises LoopError when ngspice fails, reports an
    error or prints none of the figures it must (PIECE_ECHO; a probe has probe_end_s in place of run_end_s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, ctrl)
    (folder / "loop_preset.inc").write_text(preset_lines(pre, ics, delays, piece, probe))
    lines = DECK.read_text().splitlines()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = [ln.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk) for ln in lines[1:]]
    (folder / "run.sp").write_text("\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n")
    code, wall, cpu = ngspice(folder, "run.sp")
    text = (folder / "run.log").read_text(errors="replace")
    what = f"piece {piece}{' (probe)' if probe else ''}"
    if code != 0:
        raise LoopError(f"{what}: ngspice exited {code} (see {folder / 'run.log'})")
    try:
        loopmodel.check_log(_STOPS.sub("", text), folder)
    except loopmodel.ModelError as error:
        raise LoopError(f"{what}: {error}") from None
    figs = mparams.figures(text)
    wanted = [n for n in PIECE_ECHO if n != "run_end_s"] + ["probe_end_s"] if probe else list(PIECE_ECHO)
    missing = [n for n in wanted if n not in figs]
    if missing:
        raise LoopError(f"{what} printed no {' '.join(missing)} (see {folder / 'run.log'})")
    return figs, wall, cpu


def miss(pre, figs, piece):
    """A piece's ring miss (Hz): its timed offset from vint alone less its plan (the model's ring at its vint)."""
    return figs["preset_offset_hz"] - pre[piece]["f_plan"]


def trim_vint(pre, miss_hz, limit=0.01):
    """The preset with each piece's vint0 moved by the probe's miss (Hz: the transistor ring's offset from vint
    alone at piece A's vint0, less A's plan) over K_int at the preset. The ring's curve is smooth and the move a
    fraction of a mV to a few mV, so one step is enough; a miss of more than `limit` of the frequency (1%: the
    model's ring is then not this ring) is refused."""
    f_out = loop_design.F_REF * loop_design.N
    if abs(miss_hz) > limit * f_out:
        raise LoopError(f"the transistor ring at the preset vint is {100 * miss_hz / f_out:.4g}% off the model's plan")
    k_int = pre["values"]["k_int"]
    if not k_int > 0:
        raise LoopError(f"K_int at the preset is {k_int:.4g} Hz/V")
    out = dict(pre)
    for name in PIECES:
        out[name] = dict(pre[name], vint0=pre[name]["vint0"] - miss_hz / k_int, vint0_model=pre[name]["vint0"])
    return out


# ---- the model on the same timeline ----------------------------------------------------------------------------

def model_lines(image, vlog, rst_release=2e-9):
    """Deck lines of the logic in the model (sim/loop_wrap.sv through d_cosim), onto the model's nets."""
    outs = ([f"o_en{k}" for k in range(10)] + ["o_calf", "o_lor", "o_lol", "o_lock", "o_tap3", "o_tap2", "o_tap1",
            "o_tap0", "o_frc", "o_hold", "o_pc3", "o_pc2", "o_pc1", "o_pc0", "o_b2", "o_b1", "o_b0", "o_en"])
    outs[:10] = reversed(outs[:10])
    level = ["o_en", "o_b0", "o_b1", "o_b2", "o_pc0", "o_pc1", "o_pc2", "o_pc3", "o_hold", "o_frc", "o_tap0",
             "o_tap1", "o_tap2", "o_tap3"]
    return ["* ---- the logic: opphase_ctrl in its preset mode (sim/loop_wrap.sv) through d_cosim",
            f"Vrst rstn 0 pwl(0 0 {rst_release:.6g} 0 {rst_release + 100e-12:.6g} {vlog:.6g})",
            "Arst [rstn] [rstnd] m_rstadc",
            f".model m_rstadc adc_bridge(in_low={vlog * 0.4:.4g} in_high={vlog * 0.6:.4g} rise_delay=1p "
            "fall_delay=1p)",
            "Actl [q9d q8d q7d q6d q5d q4d q3d q2d q1d q0d refd rstnd fbd] [" + " ".join(outs) + "] m_ctl",
            f'.model m_ctl d_cosim simulation="ivlng" sim_args=["{Path(image).name}"] delay=1e-12',
            "Alvl [" + " ".join(level) + "] [" + " ".join(loopmodel.LEVEL_NETS) + "] m_lvdac",
            "Aflg [o_lock o_lol o_lor o_calf] [lock lol lor calf] m_lvdac",
            "Afbo [fbd] [fbo] m_lvdac",
            f".model m_lvdac dac_bridge(out_low=0 out_high={vlog:.6g} out_undef={vlog / 2:.6g} input_load=0 "
            "t_rise=20p t_fall=20p)"]


def model_edges(t0, edges, step_at):
    """Rising and falling reference edges of the timeline from the first rising edge t0 (the model's PFD)."""
    k = np.arange(edges)
    rises = t0 + k * T_REF + DSTEP * (k >= step_at)
    return rises, rises + T_REF / 2


def model_run(folder, p, band, pc, start, log, edges, step_at, end_edge):
    """The model from the transistor run's start state; returns (ref edges, the model's errors at them in s).

    start: {"e0": the start error (s), "f_off": the ring's offset from vint alone (Hz), "dv": vprop - vcm (V)}.
    The model's ring is preset to the same offset on its own curve and starts at phase PH0 (p0 low: the
    divider's bridge takes a high input at t = 0 as an edge, which would set dn at once); a first short run (no
    reference) finds its fb's first rising edge, and the reference's first edge is placed e0 before it."""
    folder = Path(folder)
    vlog = p["vlog"]
    vint0 = ring_point(p, band, loop_design.F_REF * loop_design.N + start["f_off"])
    ics = {"vint": vint0, "vprop": p["vcm"] + start["dv"], "vcm": p["vcm"]}
    image = compile_logic(folder / "first", ctrl_reset(band, pc))
    text = loopmodel.deck(folder / "first", p, model_lines(image, vlog), 40e-9, t_print=1e-12, t_max=MODEL_TMAX,
                          ics=ics, ph0=PH0,
                          title="loop bench: the model's first fb edge")
    text = text.replace("linearize v(fghz)", "linearize v(fbo) v(fghz)").replace(
        "wrdata waves.txt v(fghz)", "wrdata waves.txt v(fbo) v(fghz)")
    data, _, _ = loopmodel.run(folder / "first", text, 40e-9, np.array([]), np.array([]))
    t_fb = waves.crossings(data["time"], data["fbo"], vlog / 2, "rise")
    if len(t_fb) == 0:
        raise LoopError("the model's fb never rose in its first 40 ns")
    # the reference's first edge comes e0 before fb's first edge (an fb edge with no reference before it would
    # set dn until the next reference edge: another start)
    t0 = float(t_fb[0]) - start["e0"]
    if t0 < 20e-12:
        raise LoopError(f"the model's first fb edge at {t_fb[0] * 1e12:.4g} ps leaves no room for a start "
                        f"error of {start['e0'] * 1e12:.4g} ps")
    rises, falls = model_edges(t0, edges, step_at)
    t_end = math.ceil((t0 + end_edge * T_REF + DSTEP + 1e-9) * 1e9) * 1e-9   # a whole number of print steps
    image = compile_logic(folder / "run", ctrl_reset(band, pc))
    text = loopmodel.deck(folder / "run", p, model_lines(image, vlog), t_end, t_print=20e-12, t_max=MODEL_TMAX,
                          ics=ics, ph0=PH0,
                          title="loop bench: the model on the transistor run's timeline")
    data, sec, _ = loopmodel.run(folder / "run", text, t_end, rises, falls)
    log(f"model on the timeline: {sec:.0f} s wall")
    phi = np.interp(rises, data["time"], data["pherr"]) + loop_design.F_REF * loop_design.N * rises
    k = np.arange(edges)
    # fb late when the ring is behind: the error moves by the ring's lag from edge 0, in ring periods of 500 ps
    errors = start["e0"] - (phi - phi[0] - loop_design.N * k) / (loop_design.F_REF * loop_design.N)
    return rises, errors, data
