"""The loop model's parameters from bench outputs (model/params.py)."""

import math

import numpy as np
import pytest

from model import params as mp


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


def test_ring_params_rprop_is_kprop_over_kint(tmp_path):
    rows = ring_rows()
    table = tmp_path / "ring_table.txt"
    table.write_text("band vint_v freq_ghz power_mw\n" + "\n".join(f"{int(b)} {v} {f} 5.0" for b, v, f in rows))
    prop = tmp_path / "ring_prop.txt"
    prop.write_text("band vint_v dvprop_v freq_ghz\n4 0.6 0 2.0\n4 0.6 0.1 2.03\n")
    p = mp.ring_params(table, prop)
    assert p["rprop"] == pytest.approx(0.3e9 / 0.9e9, rel=1e-6)
    assert p["vlo"] == 0.3 and p["vhi"] == 0.9
    prop.write_text("band vint_v dvprop_v freq_ghz\n4 0.6 0 2.0\n4 0.6 0.1 1.97\n")
    with pytest.raises(mp.ParamError):
        mp.ring_params(table, prop)


def pump_figs():
    figs = {}
    for v, i in (("0p3", 20.0), ("0p6", 21.0), ("0p9", 22.0)):
        figs[f"ii_{v}_up_ua"] = i
        figs[f"ii_{v}_dn_ua"] = i - 0.5
    for code in (0, 1, 2, 4, 8, 15):
        figs[f"ip_pc{code}_up_ua"] = 4.0 * (4 + code)
        figs[f"ip_pc{code}_dn_ua"] = 4.0 * (4 + code) * 1.01
    figs["hold_leak_mv_us"] = -0.5
    return figs


def test_pump_params_bit_weights_and_leak():
    p = mp.pump_params(pump_figs(), cint=70e-12)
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
        mp.pump_params(figs, cint=70e-12)


def test_bias_params_thevenin_from_settling_and_taps_must_rise():
    figs = {f"tap{k}_v": 0.375 + 0.03 * k for k in range(16)}
    figs.update(vcm_v=0.6, settle_step_us=0.4, leak_mv_20us=0.2)
    p = mp.bias_params(figs, cint=70e-12)
    assert p["rth"] == pytest.approx(0.4e-6 / (math.log(30) * 70e-12))
    assert p["ioff"] == pytest.approx(0.2e-3 / 20e-6 * 70e-12)
    figs["tap7_v"], figs["tap8_v"] = figs["tap8_v"], figs["tap7_v"]
    with pytest.raises(mp.ParamError):
        mp.bias_params(figs, cint=70e-12)


def test_pfd_and_divider_params():
    assert mp.pfd_params({"reset_delay_ps": 150.0})["pfd_rst"] == pytest.approx(140e-12)
    with pytest.raises(mp.ParamError):
        mp.pfd_params({"reset_delay_ps": 5.0})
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
