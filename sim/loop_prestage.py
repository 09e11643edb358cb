"""The loop bench's pre-stage: the short block measurements that the pieces' preset and the model's comparison need.

measure(folder, header, cells, vlog, log) runs, in folder (each in a folder of its own, with the corner's header
and cells: sim/blocks.py's run_bench), on two cores:
  ring   benches/loop_ring.sp: the ring loaded as in the top (bias, both V-to-Is, the ring and every block its phases
         drive, each cell whole), the band search at the search tap, then the chosen band at the taps about 2.0 GHz
         and K_prop at the pair's last-read tap (the deck's header has its windows, its settles and why);
  lf, divchain, bias   sim/lf.sp (C_int, rp, cp: an ac run), sim/divchain.sp (each divider stage's delay, div5's
         duty) and benches/bias.sp without its power-up run (the ladder's sixteen taps as the forced node sees them),
         on the other core while the ring runs;
  pump   benches/loop_pump.sp, after the ring (at its vint of 2.0 GHz and the trim's pc): the pfd fed from refbuf
         and div5 as the top feeds it, both pumps into the loop filter; the static phase error, each pump's up and dn
         current, the pfd's overlap and delays, refbuf's rising delay, the ladder's leakage and vcm.
From the ring's table, model/calibration.py chooses the band and pc by the logic's own rules (the band search's
counts, the trim's start tap, walk and gain reading), with the odds of each choice that the counts' and readings'
quantization leaves: the most probable band (the deck's own choice, refused where its odds are under MIN_ODDS) and
in it the most probable pc; the run is refused where the walk would more probably end on a pair the deck did not
read, or where the logic's calibration fails on every path.
Returns {"p": the model's parameter dict (every key that model/loopmodel.py's deck and sim/loop_run.py's plan and
model_run read; one band, one pc, no taps and no hold leakage known: model/params.py's one_band_ring,
one_point_pumps and leak_only_ladder, which make the model refuse the rest), "band", "pc", "vint_cal" (V), "dref"
(s), "static_err_s" (fb late positive), "settled_err_s" and "settled_dv_v" (the state the transistor loop settles
to: settled_state), "figures" ({name: value} to print), "cpu_s" (the simulator runs' CPU seconds, sim/blocks.py's
cpu_seconds), "ring", "pump" (every figure of the two tables)}. Raises PrestageError (a
run that failed, a table that is missing, short or garbled, a choice that is not the logic's).

The figures from the tables (ring_figures, pump_figures; the decks measure crossings and charges, the arithmetic is
here):
  ring   counts: each searched band's count odds (model/calibration.py's count_odds; count() the nearer whole
         number of 64 f / 1 GHz, for the table's figures); the chosen band's
         points (its search point at tap 7 and its tap points), the least-squares parabola through them (a line
         through two); vint_cal, where that curve crosses 2.0 GHz between the pair's taps; K_int, its slope there;
         K_prop = (f(vprop - vcm = +0.1 V) - f(0)) / 0.1 V at the K_prop tap. The deck puts each tap's design voltage,
         vdd x (0.3125 + 0.025 k), on vint; the chip's trim reads the ring at the bias block's own taps, which lie a
         few mV off them and step 1.3% more at fast and 1.4% less at slow (the bias bench: "The loop model", the
         tuning curves). So the trim's readings (the walk, the pair's gain, the pc) are taken at the bias bench's
         taps, each measured tap's frequency moved along the curve's slope there by the tap's offset (at_taps; the
         walk's other taps from the curve at the bias bench's voltage: only their readings' signs and trust bear on
         the walk). The band search keeps the deck's points at the design's search tap: the other bands' slopes are
         not measured, and the search tap lies within 0.21 mV of the design's at the three corners (the bias
         bench's, 2026-12-23), which moves a count by under 0.02.
  pump   e_k = t_fb - t_ref at the pfd's pins (vdd/2 rising crossings). The static error: where cp_int's charge per
         cycle is zero, on the line through the two of the cycles at e = 0, +50, -50 ps whose charges bracket zero.
         Each pump's up current: its charge at e = +2 ns less +1 ns over their e's difference; dn: -2 and -1 ns. The
         pfd at the e = 0 cycle: overlap = the earlier of up's and dn's falling crossings less the later of their
         rising ones; ref_up, fb_dn: up's rise less ref's, dn's less fb's. dref: ref's crossing less ref_in's, the
         mean over the cycles from 2. The ladder's leakage into vint: the intercept of the line of its meter's mean
         current against cp_int's charge over the cycles from 2 (its slope is the share of cp_int's charge that the
         force switch's capacitance takes: a displacement current, not a leak). vcm: its mean over the static cycles.
  settled (settled_state)  the error where cp_int's charge and the ladder's leakage a cycle sum to zero (vint holds),
         and vprop - vcm there: rp times cp_prop's charge a cycle at that error (the least-squares line through the
         static cycles) over the reference period.
  trim (trim_response)  the closed loop that the trim leaves at the corner, at the pc that the logic's rule takes on
         these taps: the linear loop (model/loop_design.py, response) on the ring's K_int and K_prop, both pumps'
         mean up and dn currents at vint_cal and that pc, and the loop filter's C_int, rp and cp, with the
         proportional path's lag (sim/loop_run.py, PROP_LAG: 3.5 ns) as a delay round the loop, the loop form whose
         bandwidth and peaking the model bench reads from its tones; its -3 dB bandwidth, peaking and phase margin.
         The reference's sampling at the pfd is not in it (the model bench's tones have it).
"""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration, chain, loop_design, params as mparams, tuning, waves  # noqa: E402
from sim import blocks, loop_run  # noqa: E402

ROOT = blocks.ROOT
RING_DECK = ROOT / "benches" / "loop_ring.sp"
PUMP_DECK = ROOT / "benches" / "loop_pump.sp"
LF_DECK = ROOT / "sim" / "lf.sp"
BIAS_DECK = ROOT / "benches" / "bias.sp"
CHAIN_DECK = ROOT / "sim" / "divchain.sp"
RING_COLUMNS = ["kind", "band", "tap", "vint_v", "dvprop_v", "df_khz", "t_ns"]
PUMP_TIMES = ["t_refin_ps", "t_ref_ps", "t_fb_ps", "t_up_rise_ps", "t_up_fall_ps", "t_dn_rise_ps", "t_dn_fall_ps"]
PUMP_COLUMNS = (["cycle", "e_nom_ps", "tk_ns"] + PUMP_TIMES
                + ["q_int_fc", "q_prop_fc", "i_ladder_na", "vcm_v", "vint_v", "vprop_v"])
SEARCH, TAP, PROP = 0, 1, 2
DV_PROP = 0.1                  # benches/loop_ring.sp's vprop - vcm step (V)
VINT_TOL = 2e-5                # the decks print vint to 6 digits or more
E_TOL = 20e-12                 # a cycle's error at the pins this near its planned offset (the deck's placement)
STATIC_CYCLES = (3, 4, 5)      # e = 0, +50, -50 ps
ZERO_CYCLE = 3
CURRENT_CYCLES = {"up": (6, 7), "dn": (8, 9)}    # e = +1, +2 ns; -1, -2 ns
FIRST_SETTLED = 2              # the cycles from here on follow the deck's correction of the reference's place
T_REF = 10e-9                  # the reference's period (s)
MIN_ODDS = 0.25                # the deck's band is refused when the logic chooses it less probably than this
# the samplers' clock-to-q, the model's design value (sim/model_bench.py, MPD_Q, with its reasons)
MPD_Q = 0.7e-9
# the pre-stage's simulator runs at once: the ring deck on one core, the loop filter's and the divider chain's decks on
# the other
WORKERS = int(os.environ.get("LOOP_PRE_WORKERS", "2"))


class PrestageError(RuntimeError):
    """A pre-stage run that failed, or a table that a figure or a choice can't be taken from."""


def _table(path, columns):
    try:
        return tuning.read_table(path, columns)
    except tuning.TuningError as error:
        raise PrestageError(str(error)) from None


# ---- the ring ------------------------------------------------------------------------------------------------

def at_taps(points, coef, vdd, taps):
    """{tap: Hz} of the measured points {tap: Hz} (at the design's tap voltages at vdd) moved to the taps' voltages
    taps (16 volts, the bias bench's) along the slope of the band's curve coef at each point; taps None: the points
    as they are."""
    if taps is None:
        return dict(points)
    if len(taps) != calibration.TAPS or not all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise PrestageError(f"the bias bench's taps are not {calibration.TAPS} rising voltages")
    out = {}
    for k, f in points.items():
        v = calibration.tap_voltage(k, vdd)
        out[k] = f + float(mparams.slope(coef, v)) * (taps[k] - v)
    return out


def ring_figures(path, vdd, deck_band=None, deck_tap_lo=None, ladder=None):
    """Every figure of benches/loop_ring.sp's table at path, at the corner's 1.2 V supply vdd (module docstring).
    deck_band, deck_tap_lo: the deck's own choices (it printed them), which must be the logic's. ladder: the bias
    bench's sixteen tap voltages, at which the trim's readings are taken (None: the design's, the deck's own)."""
    rows = _table(path, RING_COLUMNS)
    kinds = rows[:, 0]
    if np.any(~np.isin(kinds, (SEARCH, TAP, PROP))):
        raise PrestageError(f"{path}: a row's kind is not 0, 1 or 2")
    for r in rows:
        tap = int(r[2])
        if r[2] != tap or not 0 <= tap < calibration.TAPS:
            raise PrestageError(f"{path}: tap {r[2]} is not one of the ladder's")
        if abs(r[3] - calibration.tap_voltage(tap, vdd)) > VINT_TOL:
            raise PrestageError(f"{path}: vint {r[3]:.6g} V is not tap {tap}'s {calibration.tap_voltage(tap, vdd):.6g} V "
                                f"at vdd {vdd:.4g} V")
        if not calibration.F_OUT + r[5] * 1e3 > 0:
            raise PrestageError(f"{path}: a frequency is not positive")
    search = rows[kinds == SEARCH]
    bands = [int(b) for b in search[:, 1]]
    if not bands or bands != list(range(calibration.BANDS - 1, calibration.BANDS - 1 - len(bands), -1)):
        raise PrestageError(f"{path}: the band search's bands are {bands}, not 7 and down in turn")
    if np.any(search[:, 2] != calibration.MID_TAP) or np.any(search[:, 4] != 0):
        raise PrestageError(f"{path}: a band search point is not at the search tap with vprop on vcm")
    f_search = {int(r[1]): calibration.F_OUT + r[5] * 1e3 for r in search}
    below = [b for b in bands[:-1] if f_search[b] >= calibration.F_OUT]
    if below or not (f_search[bands[-1]] >= calibration.F_OUT or bands[-1] == 0):
        raise PrestageError(f"{path}: the band search does not end at the first band at or above 2.0 GHz")
    band = int(deck_band) if deck_band is not None else None
    counts = {b: calibration.count(f) for b, f in f_search.items()}
    taps = rows[kinds == TAP]
    tap_bands = set(int(b) for b in taps[:, 1]) | set(int(b) for b in rows[kinds == PROP][:, 1])
    if band is None:
        if len(tap_bands) != 1:
            raise PrestageError(f"{path}: the tap points are not in one band")
        band = tap_bands.pop()
    if tap_bands - {band} or np.any(taps[:, 4] != 0):
        raise PrestageError(f"{path}: a tap point is not in the chosen band {band} with vprop on vcm")
    if band not in f_search:
        raise PrestageError(f"{path}: the chosen band {band} was not counted by the band search")
    points = {calibration.MID_TAP: f_search[band]}
    for r in taps:
        if int(r[2]) in points:
            raise PrestageError(f"{path}: tap {int(r[2])} is read twice")
        points[int(r[2])] = calibration.F_OUT + r[5] * 1e3
    pair = [k for k in points if k + 1 in points and points[k] < calibration.F_OUT <= points[k + 1]]
    if len(pair) != 1:
        raise PrestageError(f"{path}: no two adjacent taps of band {band} bracket 2.0 GHz (read: "
                            f"{', '.join(f'{k}: {points[k] / 1e9:.6g} GHz' for k in sorted(points))})")
    k_lo = pair[0]
    if deck_tap_lo is not None and int(deck_tap_lo) != k_lo:
        raise PrestageError(f"{path}: the deck's pair starts at tap {int(deck_tap_lo)}, the table's at {k_lo}")
    prop = rows[kinds == PROP]
    if len(prop) != 1:
        raise PrestageError(f"{path}: {len(prop)} K_prop points, not one")
    kp = int(prop[0, 2])
    if kp not in points or abs(prop[0, 4] - DV_PROP) > 1e-9:
        raise PrestageError(f"{path}: the K_prop point is not at a read tap of band {band} with vprop - vcm "
                            f"{DV_PROP} V")
    k_prop = (calibration.F_OUT + prop[0, 5] * 1e3 - points[kp]) / DV_PROP
    v_prop = calibration.tap_voltage(kp, vdd)
    pts = [(calibration.tap_voltage(k, vdd), f) for k, f in points.items()]
    try:
        ring = mparams.one_band_ring(band, pts, k_prop, v_prop)
    except mparams.ParamError as error:
        raise PrestageError(f"{path}: {error}") from None
    coef = mparams.band_curve(ring, band)
    lo, hi = calibration.tap_voltage(k_lo, vdd), calibration.tap_voltage(k_lo + 1, vdd)
    if not mparams.curve(coef, lo) < calibration.F_OUT <= mparams.curve(coef, hi):
        raise PrestageError(f"{path}: the curve through band {band}'s points does not cross 2.0 GHz between taps "
                            f"{k_lo} and {k_lo + 1}")
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mparams.curve(coef, mid) < calibration.F_OUT else (lo, mid)
    vint_cal = (lo + hi) / 2
    k_int = float(mparams.slope(coef, vint_cal))
    chip = at_taps(points, coef, vdd, ladder)

    def f_tap(b, k):
        if b != band:
            raise calibration.CalibrationError(f"the walk reads band {b}, of which no tap was read")
        if k in chip:
            return chip[k]
        return float(mparams.curve(coef, calibration.tap_voltage(k, vdd) if ladder is None else ladder[k]))
    try:
        odds = calibration.odds(f_search, f_tap, walk_bands={band})
    except calibration.CalibrationError as error:
        raise PrestageError(f"{path}: {error}") from None
    p_band = odds["band"].get(band, 0.0)
    if p_band < MIN_ODDS:
        raise PrestageError(f"{path}: the logic chooses band {band} with odds {p_band:.3g} (its choices: "
                            f"{', '.join(f'band {b} {q:.3g}' for b, q in sorted(odds['band'].items()))})")
    if not odds["pc"][band]:
        raise PrestageError(f"{path}: the logic's trim fails in band {band} on every path")
    pc = calibration.most_probable(odds["pc"][band])
    pair_lo = calibration.most_probable(odds["pair"][band])
    if pair_lo != k_lo:
        raise PrestageError(f"{path}: the logic's walk ends more probably on taps {pair_lo} and {pair_lo + 1} than on "
                            f"the pair {k_lo} and {k_lo + 1} the deck read")
    r_lo, r_hi = (calibration.TRD_CYC * 10 * (chip[k] / calibration.F_REF - calibration.N) for k in (k_lo, k_lo + 1))
    return {"band": band, "band_odds": p_band, "odds": odds, "counts": counts, "f_search": f_search,
            "points": points, "chip": chip, "k_lo": k_lo, "pc": pc, "pc_odds": odds["pc"][band][pc],
            "fail_odds": odds["fail"][band], "gain_exact": r_hi - r_lo,
            "quotient": calibration.TRIM_NUM / (r_hi - r_lo), "vint_cal": vint_cal, "k_int": k_int, "k_prop": k_prop,
            "k_prop_tap": kp, "ring": ring, "count_margin": calibration.band_margin(f_search)}


def bias_taps(figs):
    """The ladder's sixteen tap voltages (V) from the bias bench's figures (model/params.py, ladder_taps, as the
    model bench takes them)."""
    try:
        return mparams.ladder_taps(figs)
    except mparams.ParamError as error:
        raise PrestageError(str(error)) from None


# ---- the pumps and the pfd -------------------------------------------------------------------------------------

def _bracket_zero(points):
    """e where a line through two of points [(e, q)] with q of opposite signs (adjacent in e) crosses zero."""
    pts = sorted(points)
    for (e0, q0), (e1, q1) in zip(pts, pts[1:]):
        if q0 == 0:
            return e0
        if (q0 < 0) != (q1 < 0) or q1 == 0:
            return e0 - q0 * (e1 - e0) / (q1 - q0)
    raise PrestageError(f"cp_int's charge has one sign at every static cycle "
                        f"({', '.join(f'{e * 1e12:.4g} ps: {q * 1e15:.4g} fC' for e, q in pts)}): the static error "
                        f"lies outside them")


def pump_figures(path):
    """Every figure of benches/loop_pump.sp's table at path (module docstring), SI units."""
    rows = _table(path, PUMP_COLUMNS)
    col = {name: rows[:, k] for k, name in enumerate(PUMP_COLUMNS)}
    cycles = [int(c) for c in col["cycle"]]
    need = sorted(set(STATIC_CYCLES) | {c for pair in CURRENT_CYCLES.values() for c in pair} | {FIRST_SETTLED})
    if cycles != list(range(len(cycles))) or cycles[-1] < need[-1]:
        raise PrestageError(f"{path}: the cycles are {cycles}, not 0 .. {need[-1]} or more in turn")
    if np.any(np.abs(np.diff(col["tk_ns"]) - 10.0) > 2e-3):
        raise PrestageError(f"{path}: the cycles' nominal fb edges are not 10 ns apart")
    # every crossing in s from its cycle's nominal fb edge: only differences within a cycle are used
    t = {name.replace("_ps", ""): col[name] * 1e-12 for name in PUMP_TIMES}
    e = t["t_fb"] - t["t_ref"]
    e_nom = col["e_nom_ps"] * 1e-12
    off = np.abs(e - e_nom)[FIRST_SETTLED:]
    if np.max(off) > E_TOL:
        k = FIRST_SETTLED + int(np.argmax(off))
        raise PrestageError(f"{path}: cycle {k}'s error is {e[k] * 1e12:.4g} ps, planned {e_nom[k] * 1e12:.4g} ps")
    q_int, q_prop = col["q_int_fc"] * 1e-15, col["q_prop_fc"] * 1e-15
    static = _bracket_zero([(e[k], q_int[k]) for k in STATIC_CYCLES])
    s_e = np.array([e[k] for k in STATIC_CYCLES])
    slope = float(np.polyfit(s_e, [q_int[k] for k in STATIC_CYCLES], 1)[0])
    prop_slope, prop_zero = np.polyfit(s_e, [q_prop[k] for k in STATIC_CYCLES], 1)
    out = {"static_err_s": float(static), "static_slope_a": slope, "e_s": e, "q_int_c": q_int, "q_prop_c": q_prop,
           "prop_slope_a": float(prop_slope), "prop_at_zero_c": float(prop_zero)}

    def current(q, side):
        a, b = CURRENT_CYCLES[side]
        value = float((q[b] - q[a]) / (e[b] - e[a]))
        if not value > 0:
            raise PrestageError(f"{path}: a pump's {side} current from cycles {a} and {b} is {value:.4g} A")
        return value
    out["i_int"] = (current(q_int, "up"), current(q_int, "dn"))
    out["i_prop"] = (current(q_prop, "up"), current(q_prop, "dn"))
    z = ZERO_CYCLE
    out["overlap_s"] = float(min(t["t_up_fall"][z], t["t_dn_fall"][z]) - max(t["t_up_rise"][z],
                                                                                   t["t_dn_rise"][z]))
    out["ref_up_s"] = float(t["t_up_rise"][z] - t["t_ref"][z])
    out["fb_dn_s"] = float(t["t_dn_rise"][z] - t["t_fb"][z])
    if not (out["overlap_s"] > 0 and out["ref_up_s"] > 0 and out["fb_dn_s"] > 0):
        raise PrestageError(f"{path}: the pfd's overlap or delays at the zero cycle are not positive")
    out["dref_s"] = float(np.mean((t["t_ref"] - t["t_refin"])[FIRST_SETTLED:]))
    il = col["i_ladder_na"][FIRST_SETTLED:] * 1e-9
    share, leak = np.polyfit(q_int[FIRST_SETTLED:], il, 1)
    out["ioff_a"] = float(leak)
    out["ladder_share"] = float(-share * 10e-9)
    out["vcm_v"] = float(np.mean([col["vcm_v"][k] for k in STATIC_CYCLES]))
    out["vint_v"] = float(np.mean([col["vint_v"][k] for k in STATIC_CYCLES]))
    return out


def settled_state(pump, rp, t_ref=T_REF):
    """The state the transistor loop settles to, from pump_figures' dict and the loop filter's rp (Ohm): (the phase
    error at the pfd's pins in s, fb late positive; vprop - vcm in V).

    Settled, vint holds: cp_int's charge a cycle and the ladder's leakage into vint over it sum to zero, so the error
    lies off the static error (cp_int's zero) by -ioff T_REF over cp_int's charge slope. vprop - vcm is then rp times
    cp_prop's mean current, its charge a cycle (the least-squares line through the static cycles, at that error) over
    T_REF: the current that cp_prop's mismatch and switching leave at the settled error, through rp into vcm."""
    slope = pump["static_slope_a"]
    if not slope > 0:
        raise PrestageError(f"cp_int's charge slope at the static error is {slope:.4g} A, not positive")
    if not rp > 0:
        raise PrestageError(f"the loop filter's rp {rp:.4g} Ohm is not positive")
    err = pump["static_err_s"] - pump["ioff_a"] * t_ref / slope
    q_prop = pump["prop_at_zero_c"] + pump["prop_slope_a"] * err
    return float(err), float(rp * q_prop / t_ref)


def trim_response(p, band, pc, vint_cal):
    """(-3 dB bandwidth in Hz, peaking in dB, phase margin in degrees, the delay in s) of the loop that the trim
    leaves (module docstring, trim) from the model's parameter dict p at band, pc and vint_cal (V)."""
    try:
        values = loop_run.loop_values(p, band, pc, vint_cal)
        delay = p.get("prop_lag", loop_run.PROP_LAG)
        bw, peaking, margin = loop_design.response(values, delay=delay)
    except (loop_run.LoopError, ValueError) as error:
        raise PrestageError(f"the trimmed loop's response: {error}") from None
    return bw, peaking, margin, delay


# ---- the runs ------------------------------------------------------------------------------------------------

def _run(deck, folder, header, cells, want, log, params=None):
    try:
        figs, _, sec = blocks.run_bench(deck, folder, header, cells, want, params=params)
        cpu = blocks.cpu_seconds(folder)
    except blocks.BlockError as error:
        raise PrestageError(str(error)) from None
    log(f"pre-stage {Path(deck).name}: {sec:.0f} s wall, {cpu:.0f} s CPU")
    return figs, cpu


def measure(folder, header, cells, vlog, log):
    """The pre-stage's runs and what they give (module docstring)."""
    folder = Path(folder)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_ring = pool.submit(_run, RING_DECK, folder / "ring", header, cells,
                             ["ring_band_chosen", "ring_tap_lo", "kprop_hz_per_v", "ring_windows", "ring_end_ns"], log)

        def small():
            lf = _run(LF_DECK, folder / "lf", header, cells, ["lf_cint_pf", "lf_rp_kohm", "lf_cp_pf"], log)
            dc = _run(CHAIN_DECK, folder / "divchain", header, cells, [], log)
            bias = _run(BIAS_DECK, folder / "bias", header, cells, [f"tap{k}_v" for k in range(calibration.TAPS)],
                        log, params={"powerup": 0})
            return lf, dc, bias
        f_small = pool.submit(small)
        (rfigs, cpu_ring), ((lfigs, cpu_lf), (_, cpu_dc), (bfigs, cpu_bias)) = f_ring.result(), f_small.result()
    taps = bias_taps(bfigs)
    ring = ring_figures(folder / "ring" / "loop_ring.txt", vlog, rfigs["ring_band_chosen"], rfigs["ring_tap_lo"],
                        taps)
    band, pc = ring["band"], ring["pc"]
    pfigs, cpu_pump = _run(PUMP_DECK, folder / "pump", header, cells, ["pump_end_ns", "pump_cycles", "pump_pc"], log,
                           params={"vint0": ring["vint_cal"], "pc": pc})
    if int(pfigs["pump_pc"]) != pc:
        raise PrestageError(f"the pump deck ran at pc {int(pfigs['pump_pc'])}, not the trim's {pc}")
    pump = pump_figures(folder / "pump" / "loop_pump.txt")
    if abs(pump["vint_v"] - ring["vint_cal"]) > 2e-3:
        raise PrestageError(f"the pump deck's vint {pump['vint_v']:.5g} V is not the calibration's "
                            f"{ring['vint_cal']:.5g} V")
    try:
        p = {"vlog": vlog, "mpd_q": MPD_Q}
        p.update(mparams.lf_params(lfigs))
        p.update(ring["ring"])
        p.update(mparams.pfd_params({"reset_delay_ps": pump["overlap_s"] * 1e12, "ref_up_ps": pump["ref_up_s"] * 1e12,
                                     "fb_dn_ps": pump["fb_dn_s"] * 1e12}))
        p.update(mparams.one_point_pumps(pump["i_int"], pump["i_prop"], pc, pump["static_err_s"], p["pfd_overlap"]))
        p.update(mparams.leak_only_ladder(pump["ioff_a"], pump["vcm_v"]))
        p.update(mparams.divider_params(chain.delays(folder / "divchain" / "divchain.txt", vlog)))
        mparams.spice(p)
    except (mparams.ParamError, chain.ChainError, waves.WaveError) as error:
        raise PrestageError(f"the model's parameters: {error}") from None
    settled_err, settled_dv = settled_state(pump, p["rp"])
    trim_bw, trim_peaking, trim_margin, trim_delay = trim_response(p, band, pc, ring["vint_cal"])
    figures = {"pre_band": band, "pre_band_odds": ring["band_odds"], "pre_band_margin_counts": ring["count_margin"],
               "pre_tap_lo": ring["k_lo"], "pre_f_lo_ghz": ring["points"][ring["k_lo"]] / 1e9,
               "pre_f_hi_ghz": ring["points"][ring["k_lo"] + 1] / 1e9,
               "pre_tap_lo_v": taps[ring["k_lo"]], "pre_tap_hi_v": taps[ring["k_lo"] + 1],
               "pre_chip_f_lo_ghz": ring["chip"][ring["k_lo"]] / 1e9,
               "pre_chip_f_hi_ghz": ring["chip"][ring["k_lo"] + 1] / 1e9, "pre_gain_tenths": ring["gain_exact"],
               "pre_trim_quotient": ring["quotient"], "pre_pc": pc, "pre_pc_odds": ring["pc_odds"],
               "pre_cal_fail_odds": ring["fail_odds"],
               "pre_vint_cal_v": ring["vint_cal"], "pre_kint_mhz_v": ring["k_int"] / 1e6,
               "pre_kprop_mhz_v": ring["k_prop"] / 1e6, "pre_rprop": p["rprop"],
               "pre_static_err_ps": pump["static_err_s"] * 1e12, "pre_static_slope_ua": pump["static_slope_a"] * 1e6,
               "pre_settled_err_ps": settled_err * 1e12, "pre_settled_dvprop_mv": settled_dv * 1e3,
               "pre_prop_slope_ua": pump["prop_slope_a"] * 1e6,
               "pre_iint_up_ua": pump["i_int"][0] * 1e6, "pre_iint_dn_ua": pump["i_int"][1] * 1e6,
               "pre_iprop_up_ua": pump["i_prop"][0] * 1e6, "pre_iprop_dn_ua": pump["i_prop"][1] * 1e6,
               "pre_pfd_overlap_ps": pump["overlap_s"] * 1e12, "pre_ref_up_ps": pump["ref_up_s"] * 1e12,
               "pre_fb_dn_ps": pump["fb_dn_s"] * 1e12, "pre_dref_ps": pump["dref_s"] * 1e12,
               "pre_ioff_na": pump["ioff_a"] * 1e9, "pre_ladder_share_pct": pump["ladder_share"] * 100,
               "pre_vcm_v": pump["vcm_v"], "pre_ring_end_ns": rfigs["ring_end_ns"],
               "pre_trim_bw_mhz": trim_bw / 1e6, "pre_trim_peaking_db": trim_peaking,
               "pre_trim_margin_deg": trim_margin, "pre_trim_delay_ns": trim_delay * 1e9}
    cpu = cpu_ring + cpu_lf + cpu_dc + cpu_bias + cpu_pump
    figures.update({"pre_cpu_ring_s": cpu_ring, "pre_cpu_pump_s": cpu_pump,
                    "pre_cpu_lf_divchain_bias_s": cpu_lf + cpu_dc + cpu_bias,
                    "pre_cpu_s": cpu, "pre_wall_s": time.monotonic() - start})
    return {"p": p, "band": band, "pc": pc, "vint_cal": ring["vint_cal"], "dref": pump["dref_s"],
            "static_err_s": pump["static_err_s"], "settled_err_s": settled_err, "settled_dv_v": settled_dv,
            "figures": figures, "cpu_s": cpu, "ring": ring, "pump": pump}


# ---- a command of its own, for development runs --------------------------------------------------------------

def main(argv=None):
    """Run the pre-stage alone at signoff's corner (a development bench: `signoff sim ... loop_pre`), print its
    figures and the model's parameters; with --plan also the pieces' plan on them (sim/loop_run.py's plan on the
    transistors' settled state: the model's settled error against the transistors' static error and settled error,
    and the model's settled vprop - vcm). Exits 1 when a run or a figure fails."""
    import argparse
    from sim import loop_run
    from model import loopmodel, figures as mfigures
    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("--plan", action="store_true", help="also plan the pieces on the model (loop_run.plan)")
    args = ap.parse_args(argv)

    def log(msg):
        print(f"pre-stage: {msg}", flush=True)
    try:
        vlog = float(os.environ["SIGNOFF_VDD"])
        folder, header, cells = blocks.environment()
        out = measure(folder / "prestage", header, cells, vlog, log)
    except (PrestageError, blocks.BlockError, KeyError, ValueError) as error:
        print(f"loop_prestage: {error}", file=sys.stderr)
        return 1
    for name, value in out["figures"].items():
        print(f"{name} = {value:.6g}")
    print("\n".join(mparams.report(out["p"])))
    if args.plan:
        try:
            start = time.monotonic()
            pre = loop_run.plan(out["p"], out["band"], out["pc"], out["vint_cal"], folder / "plan", log,
                                static_err=out["settled_err_s"], static_dv=out["settled_dv_v"])
            print(f"plan_settled_err_ps = {pre['e_s'] * 1e12:.4g}")
            print(f"plan_settled_less_static_ps = {(pre['e_s'] - out['static_err_s']) * 1e12:.4g}")
            print(f"plan_settled_less_transistors_ps = {(pre['e_s'] - out['settled_err_s']) * 1e12:.4g}")
            print(f"plan_settled_dvprop_mv = {pre['dv_s'] * 1e3:.4g}")
            print(f"plan_modes_ns = {' '.join(f'{x * 1e9:.4g}' for x in pre['taus'])}")
            print(f"plan_wall_s = {time.monotonic() - start:.4g}")
        except (loop_run.LoopError, loopmodel.ModelError, mfigures.FigureError, waves.WaveError) as error:
            print(f"loop_prestage: plan: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
