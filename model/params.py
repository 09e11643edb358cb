"""The loop model's parameters, taken from what the block benches printed and wrote at one corner.

Each function takes one bench's output (its `name = number` lines, or the ring bench's tables) and returns the
model's values for that block, in SI units, under the names of the `.param m_NAME` lines that the model's
netlist (model/loop_model.sp) reads. A figure that a bench did not print, or printed as no number, raises
ParamError: the model never runs on a guessed value.

  ring (benches/ring.sp tables and its printed ring_2g_bend_mhz): every band's curve F_b(v) = c0 + c1 (v - 0.6) +
    c2 (v - 0.6)^2. The band of 2.0 GHz (the proportional sweep's) is the parabola through the bench's three points
    about its 2.0 GHz crossing: v2g - 0.05 and v2g + 0.05 V from the table and the point at v2g itself (the sweep's
    vprop = vcm row, the mean of those two, plus the bend that the deck prints), so that its slope where the loop
    and the bandwidth trim read it is the ring's own (a least-squares parabola through the band's four points read
    the trim's tap pair 3 to 17% low: docs/failures/model-ring-tap-gain.md). Every other band has the bench's two
    points at 0.30 and 0.90 V and takes the shape of the least-squares parabola through the band of 2.0 GHz's four
    table points, scaled to pass through its own two. rprop = K_prop / K_int at the proportional sweep's point:
    the proportional path moves the ring as rprop volts of vint per volt of vprop - vcm.
  pump (benches/pump.sp): cp_int's up and dn currents at vint 0.3, 0.6, 0.9 V; cp_prop's up and dn currents at
    pc = 0 and with each bit alone (a bit's weight is its code's current less pc = 0's); the integral pump's
    hold leakage (mV/us on lf's C_int) as a current; and cp_int's static phase offset with the real pfd at vint
    0.3, 0.6, 0.9 V (offset_0pN_ps), as the current that the model's integral pump adds while up and dn are
    both on (overlap_current): with it the model's pfd and pump settle where the bench's do.
  pfd (benches/pfd.sp): the up-and-dn overlap at zero phase error (reset_delay_ps) and the clock-to-output
    delays ref to up and fb to dn (ref_up_ps, fb_dn_ps), whose mean is the model's flip-flops' clock delay.
  bias (benches/bias.sp): the sixteen tap voltages, vcm, the forced node's 30 mV settling time (to 1 mV: ln 30
    time constants on C_int, which gives the ladder's Thevenin resistance with the force switch) and the
    switch's off leakage (mV over 20 us on C_int).
  divider chain and lf (sim/divchain.sp, sim/lf.sp): each stage's delay and div5's duty; C_int, rp, cp.
The loop bench's pre-stage (sim/loop_prestage.py) measures less: one band of the ring, both pumps at one vint and
one pc, vcm and the force switch's leakage; one_band_ring, one_point_pumps and leak_only_ladder give its set, whose
known_band, known_pc, hold_known and ladder_known make the model refuse what it does not know (model/va).
"""

import math
import re

import numpy as np

from model import tuning

V_CENTRE = 0.6
BANDS = 8
TAPS = 16
TAP_SETTLE_STEPS = 30.0          # the bias bench's tap step (30 mV) over the 1 mV it settles to
PFD_RAMP = 20e-12                # the model pfd's dac_bridge edges (loop_model.sp, m_pfdac t_rise and t_fall)
PFD_FF_RISE = 1e-12              # the model pfd's flip-flops' rise_delay (loop_model.sp, m_pfff)


class ParamError(ValueError):
    """A bench output that a model parameter can't be taken from."""


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """{name: value} of every `name = number` line of a bench's output; a later line overrides an earlier."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(figs, name, bench):
    """One printed figure; raises ParamError when it is missing or not finite."""
    if name not in figs:
        raise ParamError(f"{bench} bench: no figure {name}")
    value = figs[name]
    if not math.isfinite(value):
        raise ParamError(f"{bench} bench: {name} is not finite")
    return value


# ---- ring -------------------------------------------------------------------------------------------------

def centre_parabola(v, f, v_mid, f_mid):
    """(c0, c1, c2) in Hz about V_CENTRE of the parabola through the points of (v, f) (V, Hz) next below and next
    above v_mid and the point (v_mid, f_mid) itself; raises ParamError unless v_mid lies between two of them."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    below, above = np.nonzero(v < v_mid)[0], np.nonzero(v > v_mid)[0]
    if not (len(below) and len(above) and math.isfinite(f_mid) and f_mid > 0):
        raise ParamError(f"ring bench: the point at {v_mid:.4g} V does not lie between two points of its band, or its "
                         f"frequency {f_mid!r} Hz is not one")
    xs = np.array([v[below[-1]], v_mid, v[above[0]]]) - V_CENTRE
    hz = np.array([f[below[-1]], f_mid, f[above[0]]])
    if not (hz[0] < hz[1] < hz[2]):
        raise ParamError(f"ring bench: the band's frequency does not rise through {v_mid:.4g} V "
                         f"({(hz / 1e9).tolist()} GHz)")
    c2, c1, c0 = np.polyfit(xs, hz, 2)
    return float(c0), float(c1), float(c2)


def band_curves(rows, centre=None):
    """{band: (c0, c1, c2)} in Hz of every band's curve about V_CENTRE, from rows of (band, vint, freq_ghz) and, as
    centre, the point (band, vint, Hz) at the 2.0 GHz crossing of the band of 2.0 GHz (module docstring); without
    centre every band of three points or more is its least-squares parabola."""
    cv = tuning.curves(rows, BANDS)
    tuning.check_rising(cv)
    ref = max(cv, key=lambda b: (len(cv[b][0]), -b))
    v_ref, f_ref = cv[ref]
    if len(v_ref) < 3:
        raise ParamError("ring bench: no band has three points, so no curve's bend is measured")
    if centre is not None and int(centre[0]) != ref:
        raise ParamError(f"ring bench: the point at 2.0 GHz is in band {int(centre[0])}, not in band {ref}, the band "
                         f"with the gain points")
    out = {}
    for band, (v, f) in cv.items():
        x, hz = v - V_CENTRE, f * 1e9
        if centre is not None and band == ref:
            c0, c1, c2 = centre_parabola(v, hz, float(centre[1]), float(centre[2]))
        elif len(v) >= 3:
            c2, c1, c0 = np.polyfit(x, hz, 2)
        else:
            a2, a1, a0 = np.polyfit(v_ref - V_CENTRE, f_ref * 1e9, 2)
            shape = np.polyval([a2, a1, a0], x)
            if shape[1] == shape[0]:
                raise ParamError(f"ring bench: band {band}'s points are at one frequency of the shape")
            s = (hz[1] - hz[0]) / (shape[1] - shape[0])
            c0, c1, c2 = hz[0] + s * (a0 - shape[0]), s * a1, s * a2
        out[band] = (float(c0), float(c1), float(c2))
    lo, hi = float(rows[:, 1].min()), float(rows[:, 1].max())
    for band, coef in out.items():
        if not (slope(coef, lo) > 0 and slope(coef, hi) > 0):
            raise ParamError(f"ring bench: band {band}'s curve does not rise over {lo:.3g} .. {hi:.3g} V")
    return out


def curve(coef, v):
    """F(v) in Hz of one band's (c0, c1, c2)."""
    c0, c1, c2 = coef
    x = np.asarray(v, float) - V_CENTRE
    return c0 + c1 * x + c2 * x * x


def slope(coef, v):
    """dF/dv in Hz/V of one band's (c0, c1, c2)."""
    _, c1, c2 = coef
    return c1 + 2 * c2 * (np.asarray(v, float) - V_CENTRE)


def held(coef, v, vlo, vhi):
    """F(v) in Hz as the model's ring has it: the parabola over vlo .. vhi, its end values beyond."""
    return curve(coef, np.clip(np.asarray(v, float), vlo, vhi))


def ring_params(table_path, prop_path, bend_hz):
    """The ring's model values from the ring bench's two tables and its printed bend at v2g (ring_2g_bend_mhz, in
    Hz): c0_b, c1_b, c2_b, rprop, vlo, vhi. The band of 2.0 GHz passes through the sweep's vprop = vcm row (the
    mean of the points either side) plus the bend (module docstring)."""
    rows = tuning.read_table(table_path, ["band", "vint_v", "freq_ghz", "power_mw"])
    prop = tuning.read_table(prop_path, ["band", "vint_v", "dvprop_v", "freq_ghz"])
    if not math.isfinite(bend_hz):
        raise ParamError("ring bench: the bend at v2g is not a number")
    kprop = tuning.prop_gain(prop) * 1e9
    band, v0 = int(prop[0, 0]), float(prop[0, 1])
    at_vcm = prop[prop[:, 2] == 0]
    if len(at_vcm) != 1:
        raise ParamError(f"ring bench: the proportional sweep has {len(at_vcm)} rows at vprop = vcm, not one")
    coefs = band_curves(rows[:, :3], (band, v0, float(at_vcm[0, 3]) * 1e9 + bend_hz))
    kint = float(slope(coefs[band], v0))
    if not (kint > 0 and kprop > 0):
        raise ParamError(f"ring bench: the gains at band {band}, vint {v0:.4g} V are not positive "
                         f"(K_int {kint:.4g}, K_prop {kprop:.4g} Hz/V)")
    out = {"rprop": kprop / kint, "vlo": float(rows[:, 1].min()), "vhi": float(rows[:, 1].max())}
    for b, (c0, c1, c2) in coefs.items():
        out[f"c0_{b}"], out[f"c1_{b}"], out[f"c2_{b}"] = c0, c1, c2
    return out


def ring_curves(params):
    """{band: (c0, c1, c2)} back from a parameter dict: every band's, or the one band a set knows (known_band)."""
    known = int(params.get("known_band", -1))
    bands = [known] if known >= 0 else range(BANDS)
    return {b: (params[f"c0_{b}"], params[f"c1_{b}"], params[f"c2_{b}"]) for b in bands}


def band_curve(params, band):
    """(c0, c1, c2) of one band; raises ParamError for a band whose curve the set does not know."""
    curves = ring_curves(params)
    if band not in curves:
        raise ParamError(f"band {band} has no measured curve in this parameter set (it knows band "
                         f"{int(params.get('known_band', -1))} only)")
    return curves[band]


def one_band_ring(band, points, prop_point, v_prop):
    """The ring's model values from one band's points alone (the loop bench's pre-stage): c0..c2 of that band, the
    least-squares parabola through its points (a line through two) about V_CENTRE; every other band's curve 0 and
    known_band = band, so that the model's ring refuses the others (model/va/ring_osc.va); vlo and vhi the points'
    vint range (the model's ring holds its end values beyond); rprop = K_prop / K_int at the K_prop point's vint
    v_prop, K_prop (Hz/V) given as prop_point.

    points: [(vint, Hz)], two or more at distinct vint, the frequency rising with vint."""
    pts = sorted((float(v), float(f)) for v, f in points)
    v = np.array([x for x, _ in pts])
    f = np.array([y for _, y in pts])
    if len(v) < 2 or np.any(np.diff(v) <= 0):
        raise ParamError(f"band {band}: fewer than two points at distinct vint")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ParamError(f"band {band}: the frequency does not rise with vint ({(f / 1e9).tolist()} GHz)")
    deg = min(2, len(v) - 1)
    coef = np.polyfit(v - V_CENTRE, f, deg)[::-1]
    c0, c1, c2 = (list(coef) + [0.0, 0.0])[:3]
    k_at = float(slope((c0, c1, c2), v_prop))
    if not (k_at > 0 and prop_point > 0):
        raise ParamError(f"band {band}: the gains at vint {v_prop:.4g} V are not positive (K_int {k_at:.4g}, K_prop "
                         f"{prop_point:.4g} Hz/V)")
    out = {"rprop": prop_point / k_at, "vlo": float(v[0]), "vhi": float(v[-1]), "known_band": int(band)}
    for b in range(BANDS):
        out[f"c0_{b}"], out[f"c1_{b}"], out[f"c2_{b}"] = (float(c0), float(c1), float(c2)) if b == band else (0.0,) * 3
    return out


# ---- pumps, pfd, bias, divider, lf ------------------------------------------------------------------------

def overlap_area(t_ov, e, ramp=PFD_RAMP, step=0.01e-12):
    """(up's width, dn's width, the integral of up x dn) in s over one comparison of the model's pfd, its outputs
    as the pumps read them (shares 0..1 with linear edges of `ramp`, model/va/pumps_lf.va): up's half-level
    rise at 0, dn's at e (fb late by e > 0), both falling t_ov after the later of the two."""
    if not (t_ov > ramp and abs(e) < t_ov):
        raise ParamError(f"an overlap of {t_ov * 1e12:.4g} ps with an offset of {e * 1e12:.4g} ps is out of range")
    t_fall = max(0.0, e) + t_ov
    t = np.arange(min(0.0, e) - ramp, t_fall + ramp + step, step)

    def share(t_rise):
        return np.clip(np.minimum((t - t_rise) / ramp, (t_fall - t) / ramp) + 0.5, 0.0, 1.0)
    u, d = share(0.0), share(e)
    return float(np.trapezoid(u, t)), float(np.trapezoid(d, t)), float(np.trapezoid(u * d, t))


def overlap_current(i_up, i_dn, offset, t_ov, ramp=PFD_RAMP):
    """The current (A, into vint) that the model's integral pump adds while up and dn are both on, so that its
    charge per comparison is zero with fb late by `offset` (s): the pump bench's static offset, where the real
    pfd and cp_int put no net charge on vint. With none (0 A) the model would settle where its up and dn
    currents' mismatch over the overlap puts it, which leaves out what the bench's offset holds besides (the
    pumps' switching charge, the pfd's own skew between ref to up and fb to dn)."""
    w_up, w_dn, both = overlap_area(t_ov, offset, ramp)
    return -(i_up * w_up - i_dn * w_dn) / both


def pump_params(figs, cint, overlap):
    """cp_int's and cp_prop's currents (A), the integral pump's hold leakage (A, into vint) and its overlap
    currents (A, at vint 0.3, 0.6, 0.9 V: overlap_current from the bench's static offsets and the pfd's overlap
    `overlap`, s) from the pump bench."""
    out = {}
    for tag, v in (("3", "0p3"), ("6", "0p6"), ("9", "0p9")):
        out[f"iiu{tag}"] = need(figs, f"ii_{v}_up_ua", "pump") * 1e-6
        out[f"iid{tag}"] = need(figs, f"ii_{v}_dn_ua", "pump") * 1e-6
    for side in ("up", "dn"):
        base = need(figs, f"ip_pc0_{side}_ua", "pump") * 1e-6
        out[f"ip{side[0]}0"] = base
        for bit in (1, 2, 4, 8):
            out[f"ip{side[0]}{bit}"] = need(figs, f"ip_pc{bit}_{side}_ua", "pump") * 1e-6 - base
    for key, value in out.items():
        if key.startswith("ii") and value <= 0:
            raise ParamError(f"pump bench: {key} is not positive ({value:.4g} A)")
    out["ileak"] = need(figs, "hold_leak_mv_us", "pump") * 1e-3 / 1e-6 * cint
    for tag, v in (("3", "0p3"), ("6", "0p6"), ("9", "0p9")):
        offset = need(figs, f"offset_{v}_ps", "pump") * 1e-12
        out[f"iov{tag}"] = overlap_current(out[f"iiu{tag}"], out[f"iid{tag}"], offset, overlap)
    return out


def one_point_pumps(i_int, i_prop, pc, static_err, overlap):
    """Both pumps' model values from their currents at one vint and one pc (the loop bench's pre-stage, which
    measures them where the calibration puts the loop): i_int and i_prop (up, dn) in A; cp_int's currents the same
    at vint 0.3, 0.6 and 0.9 V (the model's parabola is then constant: the set knows cp_int at that vint alone, and
    the model's runs keep vint within millivolts of it), its overlap current from the static error static_err (s, fb
    late) over the pfd's overlap (overlap_current); cp_prop's currents at pc as its pc = 0 currents with known_pc =
    pc (model/va/pumps_lf.va refuses every other code); the hold leakage not measured (hold_known 0: the model
    refuses hold)."""
    (iu, idn), (pu, pd) = i_int, i_prop
    for name, value in (("cp_int up", iu), ("cp_int dn", idn), ("cp_prop up", pu), ("cp_prop dn", pd)):
        if not (math.isfinite(value) and value > 0):
            raise ParamError(f"{name} current {value:.4g} A is not positive")
    if not 0 <= int(pc) <= 15:
        raise ParamError(f"pc {pc} is out of 0 .. 15")
    out = {"known_pc": int(pc), "hold_known": 0, "ileak": 0.0, "ipu0": pu, "ipd0": pd}
    iov = overlap_current(iu, idn, static_err, overlap)
    for tag in "369":
        out[f"iiu{tag}"], out[f"iid{tag}"], out[f"iov{tag}"] = iu, idn, iov
    for bit in (1, 2, 4, 8):
        out[f"ipu{bit}"] = out[f"ipd{bit}"] = 0.0
    return out


def leak_only_ladder(ioff, vcm):
    """The bias block's model values where only vcm and the force switch's off leakage were measured (ioff, A into
    vint): the taps and the ladder's resistance not measured (ladder_known 0: the model refuses force; vt_k and rth
    are not used)."""
    if not (math.isfinite(ioff) and math.isfinite(vcm) and 0.2 < vcm < 1.0):
        raise ParamError(f"vcm {vcm:.4g} V or the leakage {ioff:.4g} A is not a measured value")
    out = {f"vt_{k}": 0.0 for k in range(TAPS)}
    out.update({"vcm": float(vcm), "ioff": float(ioff), "rth": 0.0, "ladder_known": 0})
    return out


def pump_point(params, name, v):
    """One of cp_int's model values (name "iiu", "iid" or "iov") at vint v: the parabola through its values at
    0.3, 0.6 and 0.9 V, vint held to that range, as model/va/pumps_lf.va has it."""
    x = (min(max(float(v), 0.3), 0.9) - 0.6) / 0.3
    a3, a6, a9 = (params[f"{name}{k}"] for k in "369")
    return a6 + 0.5 * (a9 - a3) * x + 0.5 * (a9 + a3 - 2 * a6) * x * x


def pfd_params(figs):
    """The model pfd's delays from the pfd bench: the reset buffer's (pfd_rst) that makes its up-and-dn overlap
    the bench's, and its flip-flops' clock delay (pfd_ck) that makes its ref-to-up and fb-to-dn delay the mean of
    the bench's two, less what the model adds after the clock (the flip-flop's rise delay and half of the
    bridge's edge, at which the pumps see the output cross half of vlog)."""
    overlap = need(figs, "reset_delay_ps", "pfd") * 1e-12
    if not 20e-12 < overlap < 2e-9:
        raise ParamError(f"pfd bench: reset_delay_ps {overlap * 1e12:.4g} is out of 20 .. 2000 ps")
    up = need(figs, "ref_up_ps", "pfd") * 1e-12
    dn = need(figs, "fb_dn_ps", "pfd") * 1e-12
    ck = (up + dn) / 2 - PFD_FF_RISE - PFD_RAMP / 2
    if not (0 < ck < 1e-9 and up > 0 and dn > 0):
        raise ParamError(f"pfd bench: ref_up_ps {up * 1e12:.4g} and fb_dn_ps {dn * 1e12:.4g} leave the model's "
                         f"flip-flops a clock delay of {ck * 1e12:.4g} ps, out of 0 .. 1000 ps")
    return {"pfd_rst": overlap - 10e-12, "pfd_ck": ck, "pfd_overlap": overlap, "pfd_skew": up - dn}


def ladder_taps(figs):
    """The ladder's sixteen tap voltages (V) from the bias bench's figures (tap0_v .. tap15_v), rising with k."""
    taps = [need(figs, f"tap{k}_v", "bias") for k in range(TAPS)]
    if np.any(np.diff(taps) <= 0):
        raise ParamError(f"bias bench: the taps do not rise with their index ({taps} V)")
    return taps


def bias_params(figs, cint):
    """Tap voltages, vcm, the ladder's Thevenin resistance and the force switch's off leakage from the bias bench."""
    out = {f"vt_{k}": v for k, v in enumerate(ladder_taps(figs))}
    out["vcm"] = need(figs, "vcm_v", "bias")
    settle = need(figs, "settle_step_us", "bias") * 1e-6
    if settle <= 0:
        raise ParamError("bias bench: settle_step_us is not positive")
    out["rth"] = settle / (math.log(TAP_SETTLE_STEPS) * cint)
    out["ioff"] = need(figs, "leak_mv_20us", "bias") * 1e-3 / 20e-6 * cint
    return out


def divider_params(figs):
    """Stage delays (s) of the divider chain and div5's high cycles (of 5) from its deck."""
    out = {}
    for name in ("d2a", "d2b", "c2c", "d5"):
        value = need(figs, f"dly_{name}_ps", "divider chain") * 1e-12
        if not 0 < value < 2e-9:
            raise ParamError(f"divider chain: dly_{name}_ps {value * 1e12:.4g} is out of 0 .. 2000 ps")
        out[f"dly_{name}"] = value
    duty = need(figs, "div5_duty_pct", "divider chain")
    out["div5_high"] = int(min(4, max(1, round(5 * duty / 100))))
    return out


def lf_params(figs):
    """C_int, rp and cp of the loop filter at the corner (SI units)."""
    out = {"cint": need(figs, "lf_cint_pf", "lf") * 1e-12, "rp": need(figs, "lf_rp_kohm", "lf") * 1e3,
           "cp": need(figs, "lf_cp_pf", "lf") * 1e-12}
    for key, value in out.items():
        if value <= 0:
            raise ParamError(f"lf: {key} is not positive")
    return out


# ---- output ----------------------------------------------------------------------------------------------

REQUIRED = (["rprop", "vlo", "vhi", "vlog", "cint", "rp", "cp", "rth", "ioff", "vcm", "ileak", "pfd_rst", "pfd_ck",
             "dly_d2a", "dly_d2b", "dly_c2c", "dly_d5", "div5_high", "mpd_q"]
            + [f"c{i}_{b}" for b in range(BANDS) for i in range(3)]
            + [f"vt_{k}" for k in range(TAPS)]
            + [f"ii{s}{v}" for s in "ud" for v in "369"] + [f"iov{v}" for v in "369"]
            + [f"ip{s}{b}" for s in "ud" for b in (0, 1, 2, 4, 8)])


def spice(params):
    """The `.param m_NAME = value` lines of a parameter dict; raises if a parameter the netlist reads is missing."""
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ParamError(f"model parameters missing: {' '.join(missing)}")
    lines = ["* the loop model's parameters (model/params.py)"]
    for name in sorted(params):
        value = params[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ParamError(f"model parameter {name} is not a finite number")
        lines.append(f".param m_{name} = {value:.10g}")
    return "\n".join(lines) + "\n"


def report(params):
    """`param_NAME = value` lines for the bench's output (every parameter the model used)."""
    return [f"param_{name} = {params[name]:.6g}" for name in sorted(params)]


def read_spice(text):
    """A parameter dict back from `.param m_NAME = value` lines (a fixed parameter file)."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\.param\s+m_(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ParamError(f"parameter file: {m.group(1)} is not a number") from None
    missing = [name for name in REQUIRED if name not in out]
    if missing:
        raise ParamError(f"parameter file: missing {' '.join(missing)}")
    return out
