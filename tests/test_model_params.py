"""The loop model's parameters from bench outputs (model/params.py)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import params as mp

ROOT = Path(__file__).resolve().parents[1]


def ring_rows(bend=-0.2e9):
    """Rows (band, vint, GHz): band 4 with four points on a known parabola, the others two points each."""
    rows = []
    for band in range(8):
        scale = 1.15 ** (4 - band)
        vs = (0.3, 0.55, 0.65, 0.9) if band == 4 else (0.3, 0.9)
        for v in vs:
            f = scale * (2.0e9 + 0.9e9 * (v - 0.6) + bend * (v - 0.6) ** 2)
            rows.append((band, v, f / 1e9))
    return np.array(rows)


def test_figures_parses_printed_lines_and_skips_others():
    text = "reset_delay_ps = 1.234000e+02\nsome words\nx = nan\niint_ua =  -2.5e-1 \nbad = 1.0 2.0\n"
    figs = mp.figures(text)
    assert figs == {"reset_delay_ps": 123.4, "iint_ua": -0.25}


def test_band_curves_keep_the_measured_parabola_and_scale_its_bend():
    coefs = mp.band_curves(ring_rows())
    c0, c1, c2 = coefs[4]
    assert c0 == pytest.approx(2.0e9, rel=1e-9)
    assert c1 == pytest.approx(0.9e9, rel=1e-9)
    assert c2 == pytest.approx(-0.2e9, rel=1e-6)
    # band 3 has two points: it passes through them and takes band 4's bend, scaled by 1.15
    for v in (0.3, 0.9):
        assert mp.curve(coefs[3], v) == pytest.approx(1.15 * (2.0e9 + 0.9e9 * (v - 0.6) - 0.2e9 * (v - 0.6) ** 2))
    assert coefs[3][2] == pytest.approx(1.15 * -0.2e9, rel=1e-6)
    assert mp.slope(coefs[4], 0.7) == pytest.approx(0.9e9 - 0.4e9 * 0.1)


def test_band_curves_refuse_a_table_without_a_bend():
    rows = np.array([(b, v, 2.0 + 0.1 * b + v) for b in range(8) for v in (0.3, 0.9)])
    with pytest.raises(mp.ParamError):
        mp.band_curves(rows)


def cubic_rows(c3=-1.5e9):
    """Rows (band, vint, GHz): band 4 at 0.30, 0.55, 0.65 and 0.90 V on a cubic about 0.6 V (a curve whose
    least-squares parabola misses its slope at 0.6 V), the others two points each on scaled copies."""
    rows = []
    for band in range(8):
        scale = 1.15 ** (4 - band)
        for v in ((0.3, 0.55, 0.65, 0.9) if band == 4 else (0.3, 0.9)):
            x = v - 0.6
            rows.append((band, v, scale * (2.0e9 + 0.9e9 * x - 0.2e9 * x * x + c3 * x ** 3) / 1e9))
    return np.array(rows)


def test_the_band_of_two_ghz_passes_through_its_three_points_about_the_crossing():
    c3 = -1.5e9
    coefs = mp.band_curves(cubic_rows(c3), centre=(4, 0.6, 2.0e9))
    c0, c1, c2 = coefs[4]
    # the parabola through x = -0.05, 0 and +0.05 of the cubic: its value, the secant's slope, the cubic's bend
    assert c0 == pytest.approx(2.0e9, rel=1e-9)
    assert c1 == pytest.approx(0.9e9 + c3 * 0.05 ** 2, rel=1e-9)
    assert c2 == pytest.approx(-0.2e9, rel=1e-6)
    for v in (0.55, 0.65):
        assert mp.curve(coefs[4], v) == pytest.approx(2.0e9 + 0.9e9 * (v - 0.6) - 0.2e9 * (v - 0.6) ** 2
                                                      + c3 * (v - 0.6) ** 3, rel=1e-9)
    # the least-squares parabola through the four reads a slope some 17 MHz/V off at 0.6 V
    plain = mp.band_curves(cubic_rows(c3))
    assert abs(plain[4][1] - c1) > 10e6
    # band 3 passes through its own two points and takes the four-point shape (its bend and slope in one ratio):
    # the other bands are those of the plain least-squares curves
    for v in (0.3, 0.9):
        x = v - 0.6
        assert mp.curve(coefs[3], v) == pytest.approx(1.15 * (2.0e9 + 0.9e9 * x - 0.2e9 * x * x + c3 * x ** 3))
    assert coefs[3][2] / plain[4][2] == pytest.approx(coefs[3][1] / plain[4][1], rel=1e-9)
    assert all(coefs[b] == pytest.approx(plain[b], rel=1e-12) for b in range(8) if b != 4)


@pytest.mark.parametrize("centre", [(3, 0.6, 2.0e9),        # not the band of the gain points
                                    (4, 0.5, 1.9e9),        # no gain point below it in the band but 0.30 V
                                    (4, 0.6, 1.95e9),       # the band's frequency would fall through it
                                    (4, 0.6, math.nan)])
def test_the_point_at_two_ghz_must_sit_between_the_gain_points_of_its_band(centre):
    rows = cubic_rows()
    if centre[1] == 0.5:
        rows = rows[~((rows[:, 0] == 4) & (rows[:, 1] == 0.55))]
        centre = (4, 0.29, 1.9e9)
    with pytest.raises(mp.ParamError):
        mp.band_curves(rows, centre=centre)


def test_band_curves_refuse_a_curve_that_falls_inside_the_range():
    rows = [(b, v, 2.0 + 0.1 * b + 0.5 * v) for b in range(8) for v in (0.3, 0.9) if b != 4]
    rows += [(4, 0.3, 1.6), (4, 0.55, 2.00), (4, 0.6, 2.01), (4, 0.65, 2.015), (4, 0.9, 2.02)]
    # through 0.55, 0.6 and 0.65 V: a bend of -1 GHz/V^2 with 150 MHz/V at 0.6 V falls from 0.675 V on
    with pytest.raises(mp.ParamError, match="does not rise over"):
        mp.band_curves(np.array(rows), centre=(4, 0.6, 2.01e9))


def write_ring(tmp_path, prop_rows, rows=None):
    rows = cubic_rows() if rows is None else rows
    table = tmp_path / "ring_table.txt"
    table.write_text("band vint_v freq_ghz power_mw\n" + "\n".join(f"{int(b)} {v} {f} 5.0" for b, v, f in rows))
    prop = tmp_path / "ring_prop.txt"
    prop.write_text("band vint_v dvprop_v freq_ghz\n" + "".join(f"{r}\n" for r in prop_rows))
    return table, prop


def test_ring_params_rprop_is_kprop_over_kint(tmp_path):
    # the sweep's vprop = vcm row is the mean of the points at 0.55 and 0.65 V; the point at 0.6 V lies the bend
    # above it (2.0 GHz on the cubic, 1.99925 GHz the mean of its two neighbours)
    x = np.array([-0.05, 0.05])
    mean = float(np.mean(2.0e9 + 0.9e9 * x - 0.2e9 * x * x - 1.5e9 * x ** 3)) / 1e9
    table, prop = write_ring(tmp_path, [f"4 0.6 0 {mean:.9f}", f"4 0.6 0.1 {mean + 0.03:.9f}"])
    bend = 2.0e9 - mean * 1e9
    assert bend == pytest.approx(0.5e6, rel=1e-6)
    p = mp.ring_params(table, prop, bend)
    assert p["c0_4"] == pytest.approx(2.0e9, rel=1e-9)
    k_int = 0.9e9 - 1.5e9 * 0.05 ** 2
    assert p["c1_4"] == pytest.approx(k_int, rel=1e-9)
    assert p["rprop"] == pytest.approx(0.3e9 / k_int, rel=1e-6)
    assert p["vlo"] == 0.3 and p["vhi"] == 0.9
    # the bend's sign: taken the other way, the centre would lie 1 MHz lower
    q = mp.ring_params(table, prop, -bend)
    assert p["c0_4"] - q["c0_4"] == pytest.approx(2 * bend, rel=1e-6)
    for bad in (math.nan, math.inf):
        with pytest.raises(mp.ParamError):
            mp.ring_params(table, prop, bad)
    table, prop = write_ring(tmp_path, [f"4 0.6 0 {mean:.9f}", f"4 0.6 0.1 {mean - 0.03:.9f}"])
    with pytest.raises(mp.ParamError):
        mp.ring_params(table, prop, bend)
    table, prop = write_ring(tmp_path, [f"4 0.6 0.1 {mean + 0.03:.9f}", f"4 0.6 0.2 {mean + 0.06:.9f}"])
    with pytest.raises(mp.ParamError, match="vprop = vcm"):
        mp.ring_params(table, prop, bend)


def pump_figs():
    figs = {}
    for v, i in (("0p3", 20.0), ("0p6", 21.0), ("0p9", 22.0)):
        figs[f"ii_{v}_up_ua"] = i
        figs[f"ii_{v}_dn_ua"] = i - 0.5
    for code in (0, 1, 2, 4, 8, 15):
        figs[f"ip_pc{code}_up_ua"] = 4.0 * (4 + code)
        figs[f"ip_pc{code}_dn_ua"] = 4.0 * (4 + code) * 1.01
    figs["hold_leak_mv_us"] = -0.5
    # static offsets: 0 ps at 0.3 V, +30 ps at 0.6 V, -30 ps at 0.9 V (fb late positive)
    figs.update(offset_0p3_ps=0.0, offset_0p6_ps=30.0, offset_0p9_ps=-30.0)
    return figs


def test_overlap_area_worked_in_closed_form():
    # linear edges of r = 20 ps about each half-level time, overlap T = 150 ps: with up and dn together the
    # product's integral loses r/3 (two edges of t^2 / r^2, each r/3 against the r/2 a width counts); with dn
    # an edge or more later, up is already on through dn's rise (r/2 against r/2) and only the common fall
    # loses: T - r/6
    w_up, w_dn, both = mp.overlap_area(150e-12, 0.0, ramp=20e-12)
    assert (w_up, w_dn) == pytest.approx((150e-12, 150e-12), abs=1e-16)
    assert both == pytest.approx(150e-12 - 20e-12 / 3, abs=1e-16)
    w_up, w_dn, both = mp.overlap_area(150e-12, 30e-12, ramp=20e-12)
    assert (w_up, w_dn) == pytest.approx((180e-12, 150e-12), abs=1e-16)
    assert both == pytest.approx(150e-12 - 20e-12 / 6, abs=1e-16)
    # fb early: the widths swap
    w_up, w_dn, both = mp.overlap_area(150e-12, -30e-12, ramp=20e-12)
    assert (w_up, w_dn) == pytest.approx((150e-12, 180e-12), abs=1e-16)
    with pytest.raises(mp.ParamError):
        mp.overlap_area(10e-12, 0.0, ramp=20e-12)


def test_overlap_current_known_cases_and_sign():
    # equal pumps, fb late by 30 ps: 20 uA x 30 ps of net up charge, taken back over 150 - 20/6 ps of overlap
    x = mp.overlap_current(20e-6, 20e-6, 30e-12, 150e-12, ramp=20e-12)
    assert x == pytest.approx(-20e-6 * 30e-12 / (150e-12 - 20e-12 / 6), rel=1e-6)
    assert mp.overlap_current(20e-6, 20e-6, -30e-12, 150e-12, ramp=20e-12) == pytest.approx(-x, rel=1e-6)
    # the mismatch's own offset, T (i_dn - i_up) / i_up = 3.75 ps: nothing to add
    assert mp.overlap_current(20e-6, 20.5e-6, 3.75e-12, 150e-12, ramp=20e-12) == pytest.approx(0.0, abs=1e-12)
    # no offset with dn 2.5% stronger: up's share made up over the overlap, 0.5 uA x 150 / (150 - 20/3)
    assert mp.overlap_current(20e-6, 20.5e-6, 0.0, 150e-12, ramp=20e-12) == pytest.approx(
        0.5e-6 * 150 / (150 - 20 / 3), rel=1e-6)


def test_pump_params_overlap_currents_from_the_offsets():
    p = mp.pump_params(pump_figs(), cint=70e-12, overlap=150e-12)
    # 0.3 V: 20.0 up, 19.5 dn, no offset: dn's 0.5 uA short over the overlap
    assert p["iov3"] == pytest.approx(-0.5e-6 * 150 / (150 - 20 / 3), rel=1e-6)
    # 0.6 V: 21.0 up, 20.5 dn, fb 30 ps late: (21 x 180 - 20.5 x 150) uA ps over 150 - 20/6 ps
    assert p["iov6"] == pytest.approx(-(21.0 * 180 - 20.5 * 150) / (150 - 20 / 6) * 1e-6, rel=1e-6)
    # 0.9 V: 22.0 up, 21.5 dn, fb 30 ps early: (22 x 150 - 21.5 x 180) uA ps
    assert p["iov9"] == pytest.approx(-(22.0 * 150 - 21.5 * 180) / (150 - 20 / 6) * 1e-6, rel=1e-6)
    assert p["iov6"] < 0 < p["iov9"]


def test_pump_params_missing_offset_fails():
    figs = pump_figs()
    del figs["offset_0p9_ps"]
    with pytest.raises(mp.ParamError, match="offset_0p9_ps"):
        mp.pump_params(figs, cint=70e-12, overlap=150e-12)


def test_pump_params_bit_weights_and_leak():
    p = mp.pump_params(pump_figs(), cint=70e-12, overlap=150e-12)
    assert p["iiu6"] == pytest.approx(21e-6) and p["iid3"] == pytest.approx(19.5e-6)
    assert p["ipu0"] == pytest.approx(16e-6)
    assert [p[f"ipu{b}"] for b in (1, 2, 4, 8)] == pytest.approx([4e-6, 8e-6, 16e-6, 32e-6])
    assert p["ipd8"] == pytest.approx(32e-6 * 1.01)
    # -0.5 mV/us on 70 pF: 35 nA out of vint (negative into it)
    assert p["ileak"] == pytest.approx(-35e-9)


def test_pump_params_missing_figure_fails():
    figs = pump_figs()
    del figs["ip_pc4_dn_ua"]
    with pytest.raises(mp.ParamError, match="ip_pc4_dn_ua"):
        mp.pump_params(figs, cint=70e-12, overlap=150e-12)


def test_bias_params_thevenin_from_settling_and_taps_must_rise():
    figs = {f"tap{k}_v": 0.375 + 0.03 * k for k in range(16)}
    figs.update(vcm_v=0.6, settle_step_us=0.4, leak_mv_20us=0.2)
    p = mp.bias_params(figs, cint=70e-12)
    # the bench's settle: vint on C_int through the ladder's Thevenin resistance, from tap 7 to tap 8 (30 mV here)
    # until it is within 1 mV of tap 8. That RC stepped by Euler at a ten-thousandth of its time constant must take
    # the bench's 0.4 us to get there with the resistance the code gives.
    tau = p["rth"] * 70e-12
    dt, t, v = tau / 1e4, 0.0, 0.0
    while figs["tap8_v"] - figs["tap7_v"] - v > 1e-3:
        v += (figs["tap8_v"] - figs["tap7_v"] - v) / tau * dt
        t += dt
    assert t == pytest.approx(0.4e-6, rel=1e-3)
    assert p["ioff"] == pytest.approx(0.2e-3 / 20e-6 * 70e-12)
    figs["tap7_v"], figs["tap8_v"] = figs["tap8_v"], figs["tap7_v"]
    with pytest.raises(mp.ParamError):
        mp.bias_params(figs, cint=70e-12)


def _model_pfd_delays():
    """The model pfd's delays after its flip-flops' clock, read from the loop model's deck (model/loop_model.sp): the
    flip-flops' rise_delay and the dac_bridge's t_rise, in s."""
    text = (ROOT / "model" / "loop_model.sp").read_text()
    ff = re.search(r"^\.model m_pfff d_dff\((.*)\)", text, re.M).group(1)
    dac = re.search(r"^\.model m_pfdac dac_bridge\((.*)\)", text, re.M).group(1)
    rise = float(re.search(r"\brise_delay=([0-9.]+)p", ff).group(1)) * 1e-12
    ramp = float(re.search(r"\bt_rise=([0-9.]+)p", dac).group(1)) * 1e-12
    return rise, ramp


def test_pfd_and_divider_params():
    figs = {"reset_delay_ps": 150.0, "ref_up_ps": 140.0, "fb_dn_ps": 130.0}
    p = mp.pfd_params(figs)
    assert p["pfd_rst"] == pytest.approx(140e-12, rel=1e-9, abs=0)
    # the model's ref-to-up delay at half the bridge's swing is its clock delay, the flip-flop's rise delay and half
    # the bridge's edge, as the loop model's deck sets them (1 ps, 20 ps): with pfd_ck it must be the bench's mean of
    # ref-to-up and fb-to-dn, 135 ps
    # (abs=0 throughout: pytest's default absolute tolerance, 1e-12, is a picosecond)
    rise, ramp = _model_pfd_delays()
    assert (rise, ramp) == (pytest.approx(1e-12, abs=0), pytest.approx(20e-12, abs=0))
    assert p["pfd_ck"] + rise + ramp / 2 == pytest.approx(135e-12, rel=1e-9, abs=0)
    assert p["pfd_skew"] == pytest.approx(10e-12, rel=1e-9, abs=0)
    q = mp.pfd_params(dict(figs, ref_up_ps=130.0, fb_dn_ps=140.0))
    assert q["pfd_ck"] + rise + ramp / 2 == pytest.approx(135e-12, rel=1e-9, abs=0)
    assert q["pfd_skew"] == pytest.approx(-10e-12, rel=1e-9, abs=0)
    with pytest.raises(mp.ParamError):
        mp.pfd_params(dict(figs, reset_delay_ps=5.0))
    with pytest.raises(mp.ParamError, match="fb_dn_ps"):
        mp.pfd_params({"reset_delay_ps": 150.0, "ref_up_ps": 140.0})
    # delays shorter than the model's own 11 ps after the clock leave no clock delay
    with pytest.raises(mp.ParamError):
        mp.pfd_params(dict(figs, ref_up_ps=8.0, fb_dn_ps=8.0))
    d = mp.divider_params({"dly_d2a_ps": 30, "dly_d2b_ps": 35, "dly_c2c_ps": 90, "dly_d5_ps": 160,
                           "div5_duty_pct": 41})
    assert d["dly_d5"] == pytest.approx(160e-12) and d["div5_high"] == 2
    with pytest.raises(mp.ParamError):
        mp.divider_params({"dly_d2a_ps": 30, "dly_d2b_ps": 35, "dly_c2c_ps": 90, "div5_duty_pct": 41})


def test_spice_round_trip_and_missing_parameter(tmp_path):
    p = {name: 1.0 for name in mp.REQUIRED}
    p["cint"] = 69.6e-12
    text = mp.spice(p)
    assert mp.read_spice(text)["cint"] == pytest.approx(69.6e-12)
    del p["rth"]
    with pytest.raises(mp.ParamError, match="rth"):
        mp.spice(p)
    with pytest.raises(mp.ParamError):
        mp.read_spice(".param m_cint = 1e-12\n")


def test_held_curve_keeps_its_end_values():
    coef = (2.0e9, 0.9e9, -0.2e9)
    assert mp.held(coef, 0.6, 0.3, 0.9) == pytest.approx(2.0e9)
    assert mp.held(coef, 1.0, 0.3, 0.9) == pytest.approx(mp.curve(coef, 0.9))
    assert mp.held(coef, 0.1, 0.3, 0.9) == pytest.approx(mp.curve(coef, 0.3))
    assert mp.held(coef, 0.1, 0.3, 0.9) < mp.held(coef, 0.31, 0.3, 0.9)


def test_pump_point_is_the_parabola_through_the_three_values():
    # 20, 21, 23 uA at 0.3, 0.6, 0.9 V: the parabola 21 + 1.5 x + 0.5 x^2 (x = (v - 0.6) / 0.3), held beyond
    p = {"iiu3": 20e-6, "iiu6": 21e-6, "iiu9": 23e-6}
    assert mp.pump_point(p, "iiu", 0.45) == pytest.approx((21 - 0.75 + 0.125) * 1e-6)
    assert mp.pump_point(p, "iiu", 0.9) == pytest.approx(23e-6)
    assert mp.pump_point(p, "iiu", 1.1) == pytest.approx(23e-6)
    with pytest.raises(KeyError):
        mp.pump_point(p, "iid", 0.6)
