"""sim/loop_prestage.py's figures from the tables of known content in tests/cases/loop_prestage_known (its README
and generator), and variants of them written here; model/params.py's one-band, one-point parameter sets; the
model's refusal of what such a set does not know (a short run of the model's modules, ngspice).

The expected values are worked in closed form from the generator's ring, pumps and pfd, not from the module's code:
vint of 2.0 GHz is the root of the band's quadratic, K_int its slope there, pc the trim of the pair's gain 6.4e-6 x
(f9 - f8)."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop_design, loopmodel, params as mparams  # noqa: E402
from sim import loop_prestage as lp, loop_run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_prestage_known"


def generator():
    from sim import blocks
    return blocks.script("tests/cases/loop_prestage_known/generate.py")


def write(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("\n".join(rows) + "\n")
    return path


# ---- the ring ------------------------------------------------------------------------------------------------

def test_the_ring_table_gives_the_known_band_pair_gains_and_pc():
    r = lp.ring_figures(CASE / "loop_ring.txt", 1.2, 4, 8)
    assert r["band"] == 4 and r["band_odds"] == pytest.approx(1.0)
    assert r["counts"] == {7: 96, 6: 106, 5: 115, 4: 126, 3: 144}
    assert r["k_lo"] == 8
    # 0.3 x^2 + 0.8 x - 0.035 = 0 (GHz, x = vint - 0.585 V): x = (-0.8 + sqrt(0.64 + 0.042)) / 0.6
    x = (-0.8 + math.sqrt(0.64 + 4 * 0.3 * 0.035)) / 0.6
    assert r["vint_cal"] == pytest.approx(0.585 + x, abs=1e-7)
    assert r["k_int"] == pytest.approx((0.8 + 0.6 * x) * 1e9, rel=1e-6)
    assert r["k_prop"] == pytest.approx(270e6, rel=1e-6)
    # the pair's gain: 6.4e-6 x (2.01408 - 1.98927) GHz = 158.78 tenths; 2300 / 158.78 = 14.49. The readings -68.67
    # and +90.11 tenths come out as -69 or -68 (odds 0.67, 0.33) and 90 or 91 (0.89, 0.11): a gain of 158 (odds
    # 0.29: 14.56, 4 + pc = 15) or 159 and 160 (14.47, 14.38: 4 + pc = 14)
    assert r["gain_exact"] == pytest.approx(158.784, abs=0.01)
    assert r["pc"] == 10 and r["pc_odds"] == pytest.approx(0.67 * 0.89 + 0.67 * 0.11 + 0.33 * 0.11, abs=0.01) and r["fail_odds"] == 0
    # the model's ring: band 4's curve about 0.6 V (c0 = f(0.6), c1 = f'(0.6), c2 = 0.3 GHz/V^2), the others none
    ring = r["ring"]
    assert ring["known_band"] == 4
    assert (ring["c0_4"], ring["c1_4"], ring["c2_4"]) == pytest.approx((1.9770675e9, 0.809e9, 0.3e9), rel=1e-7)
    assert all(ring[f"c{i}_{b}"] == 0 for b in (0, 1, 2, 3, 5, 6, 7) for i in range(3))
    assert (ring["vlo"], ring["vhi"]) == pytest.approx((0.585, 0.645))
    # rprop = K_prop / K_int at tap 9 (0.645 V: 0.8 + 0.6 x 0.06 = 0.836 GHz/V)
    assert ring["rprop"] == pytest.approx(0.27 / 0.836, rel=1e-6)


def test_a_doubled_kprop_step_is_seen(tmp_path):
    rows = (CASE / "loop_ring.txt").read_text().splitlines()
    rows[-1] = rows[-1].replace(" 41080.000000 ", " 68080.000000 ")
    r = lp.ring_figures(write(tmp_path, "loop_ring.txt", rows), 1.2, 4, 8)
    assert r["k_prop"] == pytest.approx(540e6, rel=1e-6)


def test_the_faster_band_is_chosen_when_it_is_nearer(tmp_path):
    # band 3 at 2.01 GHz (128.64) against band 4 at 1.965 GHz (125.76): band 3; its taps 6 and 7 bracket 2.0 GHz
    rows = ["kind band tap vint_v dvprop_v df_khz t_ns"]
    for b, f in ((7, 1.5), (6, 1.65), (5, 1.8), (4, 1.965), (3, 2.01)):
        rows.append(f"0 {b} 7 0.585000 0 {(f - 2.0) * 1e6:.3f} 60")
    rows += ["1 3 6 0.555000 0 -14000 80", "2 3 6 0.555000 0.1 13000 95"]
    r = lp.ring_figures(write(tmp_path, "loop_ring.txt", rows), 1.2, 3, 6)
    assert r["band"] == 3 and r["band_odds"] == pytest.approx(1.0) and r["k_lo"] == 6


def test_a_band_choice_on_a_knife_edge_takes_the_more_probable(tmp_path):
    # band 7 at 1.9291 GHz (123.46) and band 6 at 2.08275 GHz (133.30): whole counts 123 or 124, 133 or 134; the logic
    # takes band 6 only at (123, 133), a tie (0.54 x 0.70 = 0.378), band 7 otherwise (0.622)
    rows = ["kind band tap vint_v dvprop_v df_khz t_ns", "0 7 7 0.614250 0 -70900 60",
            "0 6 7 0.614250 0 82750 64", "1 7 9 0.677250 0 -17000 80", "1 7 10 0.708750 0 9000 96",
            "2 7 10 0.708750 0.1 38000 112"]
    r = lp.ring_figures(write(tmp_path, "loop_ring.txt", rows), 1.26, 7, 9)
    assert r["band"] == 7 and r["band_odds"] == pytest.approx(0.622, abs=1e-3)
    assert r["odds"]["band"][6] == pytest.approx(0.378, abs=1e-3)
    with pytest.raises(lp.PrestageError):      # the same table with the deck claiming band 6: no taps of band 6
        lp.ring_figures(write(tmp_path, "loop_ring.txt", rows), 1.26, 6, 9)


@pytest.mark.parametrize("change", [
    lambda rows: rows[:3] + rows[4:],                                  # a band of the search missing
    lambda rows: rows[:5] + rows[6:],                                  # tap 8 missing: no pair
    lambda rows: rows[:-1],                                            # no K_prop point
    lambda rows: [rows[0].replace("df_khz", "f_ghz")] + rows[1:],       # a garbled header
    lambda rows: rows[:2] + [rows[2].replace("-350000.000000", "x")] + rows[3:],   # a value that is not a number
    lambda rows: rows[:7] + [rows[7].replace("0.645000", "0.655000")] + rows[8:],   # vint off its tap
    lambda rows: rows[:4] + [rows[4].replace("-35000.000000", "5000.000000")] + rows[5:],  # the search goes past 2 GHz
])
def test_a_garbled_ring_table_is_refused(tmp_path, change):
    rows = (CASE / "loop_ring.txt").read_text().splitlines()
    with pytest.raises(lp.PrestageError):
        lp.ring_figures(write(tmp_path, "loop_ring.txt", change(rows)), 1.2, 4, 8)


def test_a_ring_table_that_is_missing_or_for_another_choice_is_refused(tmp_path):
    with pytest.raises(lp.PrestageError):
        lp.ring_figures(tmp_path / "nothing.txt", 1.2)
    with pytest.raises(lp.PrestageError):
        lp.ring_figures(CASE / "loop_ring.txt", 1.2, 4, 7)      # the deck's pair is not the table's
    with pytest.raises(lp.PrestageError):
        lp.ring_figures(CASE / "loop_ring.txt", 1.26, 4, 8)     # the taps are not the ladder's at this supply


# ---- the pumps and the pfd -------------------------------------------------------------------------------------

def test_the_pump_table_gives_the_known_static_error_currents_and_delays():
    g = generator()
    f = lp.pump_figures(CASE / "loop_pump.txt")
    assert f["static_err_s"] == pytest.approx(g.E_STATIC, abs=1e-15)
    assert f["static_slope_a"] == pytest.approx(g.S, rel=1e-6)
    assert f["i_int"] == pytest.approx((g.I_UP, g.I_DN), rel=1e-6)
    assert f["i_prop"] == pytest.approx((g.P_UP, g.P_DN), rel=1e-6)
    assert f["overlap_s"] == pytest.approx(212e-12, abs=1e-15)
    assert f["ref_up_s"] == pytest.approx(123e-12, abs=1e-15) and f["fb_dn_s"] == pytest.approx(135e-12, abs=1e-15)
    assert f["dref_s"] == pytest.approx(153e-12, abs=1e-15)
    assert f["ioff_a"] == pytest.approx(g.LEAK, rel=1e-4)
    assert f["ladder_share"] == pytest.approx(g.SHARE, rel=1e-4)
    assert f["vcm_v"] == pytest.approx(0.6)


def test_the_settled_state_holds_vint_against_the_leak_and_puts_cp_props_current_through_rp(tmp_path):
    g = generator()
    # the known table: the ladder leaks 0.07 nA into vint, so cp_int must take 0.7 aC a cycle out of it: 0.7 aC / 21 uA
    # = 0.0333 ps under the static error; cp_prop's charge there is 46 uA x (-11.5333 - (-8.5)) ps = -139.5 aC, 13.95 nA
    # over 10 ns, -0.1674 mV through 12 kOhm
    err, dv = lp.settled_state(lp.pump_figures(CASE / "loop_pump.txt"), 12e3)
    assert err == pytest.approx(-11.5e-12 - 0.07e-9 * 10e-9 / 21e-6, abs=1e-17)
    assert err == pytest.approx(-11.5333e-12, abs=1e-16)
    assert dv == pytest.approx(12e3 * 46e-6 * (-11.5333e-12 + 8.5e-12) / 10e-9, rel=1e-4)
    assert dv == pytest.approx(-0.16744e-3, rel=1e-3)
    # a leak of 2 nA out of vint (negative into it): cp_int must put 20 aC a cycle in, 0.952 ps over the static error,
    # and cp_prop's charge there is 46 uA x (-11.5 + 0.952 + 8.5) ps = -94.5 aC: -0.1134 mV through 12 kOhm
    f = lp.pump_figures(write(tmp_path, "loop_pump.txt", g.pump_rows(leak=-2e-9)))
    err, dv = lp.settled_state(f, 12e3)
    assert err == pytest.approx(-11.5e-12 + 2e-9 * 10e-9 / 21e-6, abs=1e-17)
    assert dv == pytest.approx(12e3 * 46e-6 * (-11.5e-12 + 0.95238e-12 + 8.5e-12) / 10e-9, rel=1e-4)
    with pytest.raises(lp.PrestageError):
        lp.settled_state(f, 0.0)
    with pytest.raises(lp.PrestageError):
        lp.settled_state(dict(f, static_slope_a=-21e-6), 12e3)
    with pytest.raises(KeyError):
        lp.settled_state({k: v for k, v in f.items() if k != "ioff_a"}, 12e3)


@pytest.mark.parametrize("static", [-30e-12, 7.5e-12, 42e-12])
def test_the_static_error_follows_its_sign(tmp_path, static):
    f = lp.pump_figures(write(tmp_path, "loop_pump.txt", generator().pump_rows(static)))
    assert f["static_err_s"] == pytest.approx(static, abs=1e-15)


def test_a_static_error_outside_the_static_cycles_is_refused(tmp_path):
    with pytest.raises(lp.PrestageError):
        lp.pump_figures(write(tmp_path, "loop_pump.txt", generator().pump_rows(-80e-12)))


def field(row, name, value):
    """The row with one column's value replaced (loop_pump.txt's columns)."""
    words = row.split()
    words[lp.PUMP_COLUMNS.index(name)] = value
    return " ".join(words)


@pytest.mark.parametrize("change", [
    lambda rows: rows[:-1],                                                   # the last cycle missing
    lambda rows: rows[:4] + [field(rows[4], "t_fb_ps", "fail")] + rows[5:],   # a crossing not found
    lambda rows: [rows[0].replace("q_int_fc", "q_fc")] + rows[1:],            # a garbled header
    lambda rows: rows[:5] + [field(rows[5], "t_ref_ps", "-100")] + rows[6:],  # a cycle off its offset (100, not 50)
    lambda rows: rows[:7] + [field(rows[7], "q_int_fc", "60.2")] + rows[8:],  # an up current that is negative
    lambda rows: rows[:6] + [field(rows[6], "tk_ns", "64.5")] + rows[7:],     # the cycles not 10 ns apart
])
def test_a_garbled_pump_table_is_refused(tmp_path, change):
    rows = (CASE / "loop_pump.txt").read_text().splitlines()
    with pytest.raises(lp.PrestageError):
        lp.pump_figures(write(tmp_path, "loop_pump.txt", change(rows)))


# ---- the model's parameter sets ---------------------------------------------------------------------------

def test_one_point_pumps_put_the_static_error_into_the_overlap_current():
    p = mparams.one_point_pumps((20e-6, 20.4e-6), (46e-6, 45e-6), 9, -11.5e-12, 212e-12)
    assert p["known_pc"] == 9 and p["hold_known"] == 0
    assert p["iiu3"] == p["iiu6"] == p["iiu9"] == 20e-6 and p["iid6"] == 20.4e-6
    assert (p["ipu0"], p["ipd0"]) == (46e-6, 45e-6) and p["ipu8"] == p["ipd1"] == 0
    # the model's charge a comparison with fb 11.5 ps early is then zero (model/params.py's overlap_area)
    w_up, w_dn, both = mparams.overlap_area(212e-12, -11.5e-12)
    assert 20e-6 * w_up - 20.4e-6 * w_dn + p["iov6"] * both == pytest.approx(0, abs=1e-24)
    with pytest.raises(mparams.ParamError):
        mparams.one_point_pumps((20e-6, -1e-6), (46e-6, 45e-6), 9, 0.0, 212e-12)
    with pytest.raises(mparams.ParamError):
        mparams.one_point_pumps((20e-6, 20e-6), (46e-6, 45e-6), 16, 0.0, 212e-12)


def test_a_one_band_ring_refuses_points_that_do_not_rise():
    with pytest.raises(mparams.ParamError):
        mparams.one_band_ring(4, [(0.6, 2.0e9), (0.63, 1.99e9)], 270e6, 0.6)
    with pytest.raises(mparams.ParamError):
        mparams.one_band_ring(4, [(0.6, 2.0e9)], 270e6, 0.6)
    line = mparams.one_band_ring(4, [(0.6, 2.0e9), (0.63, 2.024e9)], 270e6, 0.6)
    assert (line["c1_4"], line["c2_4"]) == pytest.approx((0.8e9, 0.0), abs=1e-3)
    with pytest.raises(mparams.ParamError):
        mparams.band_curve(line, 3)


def test_a_leak_only_ladder_knows_vcm_and_the_leak():
    p = mparams.leak_only_ladder(0.07e-9, 0.6)
    assert p["ladder_known"] == 0 and p["vcm"] == 0.6 and p["ioff"] == 0.07e-9
    with pytest.raises(mparams.ParamError):
        mparams.leak_only_ladder(math.nan, 0.6)


# ---- the model refuses what the set does not know (a short run of its modules) ------------------------------

def one_band_set():
    p = {"vlog": 1.2, "mpd_q": 0.7e-9, "cint": 69.6e-12, "rp": 12.2e3, "cp": 1.52e-12, "pfd_rst": 200e-12,
         "pfd_ck": 120e-12, "dly_d2a": 30e-12, "dly_d2b": 35e-12, "dly_c2c": 90e-12, "dly_d5": 160e-12,
         "div5_high": 2}
    p.update(mparams.one_band_ring(4, [(0.585, 1.965e9), (0.615, 1.98927e9), (0.645, 2.01408e9)], 270e6, 0.645))
    p.update(mparams.one_point_pumps((20e-6, 20.1e-6), (46e-6, 45.6e-6), 8, -11.5e-12, 212e-12))
    p.update(mparams.leak_only_ladder(0.07e-9, 0.6))
    return p


def model_run(tmp_path, band=4, pc=8, force=0, hold=0):
    if shutil.which("ngspice") is None or shutil.which("openvaf") is None:
        pytest.fail("ngspice or openvaf is not on PATH: the model's modules can't be run")
    lv = {n: 0 for n in loopmodel.LEVEL_NETS}
    lv.update(en=1, b0=band & 1, b1=(band >> 1) & 1, b2=(band >> 2) & 1, pc0=pc & 1, pc1=(pc >> 1) & 1,
              pc2=(pc >> 2) & 1, pc3=(pc >> 3) & 1, frc=force, hold=hold)
    ctl = loopmodel.standin([(0.0, lv)], 1.2)
    t_end = 20e-9
    text = loopmodel.deck(tmp_path, one_band_set(), ctl, t_end, ics={"vint": 0.628, "vprop": 0.6, "vcm": 0.6},
                          title="a one-band set: the refusal")
    rises, falls = loopmodel.reference_edges(t_end)
    return loopmodel.run(tmp_path, text, t_end, rises, falls)[0]


def test_the_model_runs_in_the_band_and_pc_it_knows(tmp_path):
    data = model_run(tmp_path)
    # at 0.628 V band 4's curve gives 1.965 + 0.8 x 0.043 + 0.3 x 0.043^2 GHz = 1.99995 GHz; the loop, open to the
    # stand-in's reference, then pulls vprop down, and the ring holds the curve's value at vlo (0.585 V: 1.965 GHz)
    assert data["fghz"][0] == pytest.approx(1.965 + 0.8 * 0.043 + 0.3 * 0.043 ** 2, abs=2e-5)
    assert np.min(data["fghz"]) == pytest.approx(1.965, abs=1e-6)


@pytest.mark.parametrize("what", [{"band": 5}, {"pc": 9}, {"force": 1}, {"hold": 1}])
def test_the_model_refuses_a_band_pc_force_or_hold_it_does_not_know(tmp_path, what):
    with pytest.raises(loopmodel.ModelError, match="refused"):
        model_run(tmp_path, **what)


def test_the_trim_reads_the_ring_at_the_bias_blocks_taps():
    # the ladder's steps 2% longer than the design's about tap 8: tap k at 0.615 + 1.02 x 0.030 (k - 8) V + 1 mV
    design = [1.2 * (0.3125 + 0.025 * k) for k in range(16)]
    taps = [0.615 + 1.02 * 0.030 * (k - 8) + 1e-3 for k in range(16)]
    r0 = lp.ring_figures(CASE / "loop_ring.txt", 1.2, 4, 8)
    r = lp.ring_figures(CASE / "loop_ring.txt", 1.2, 4, 8, taps)
    # each measured tap moves along the curve's slope (0.8 + 0.6 (v - 0.585) GHz/V) by its offset from the design's
    for k in (8, 9):
        slope = (0.8 + 0.6 * (design[k] - 0.585)) * 1e9
        assert r["chip"][k] == pytest.approx(r0["points"][k] + slope * (taps[k] - design[k]), rel=1e-12)
    assert r["points"] == r0["points"] and r0["chip"] == r0["points"]
    # tap 8 is 1 mV up and tap 9 1.6 mV up: 0.836 GHz/V x 1.6 mV less 0.818 GHz/V x 1.0 mV, 3.33 tenths more than the
    # design's taps' 158.78: 2.1%
    extra = 6.4e-6 * ((0.8 + 0.6 * 0.06) * 1.6e-3 - (0.8 + 0.6 * 0.03) * 1.0e-3) * 1e9
    assert r["gain_exact"] == pytest.approx(r0["gain_exact"] + extra, rel=1e-9)
    assert r["gain_exact"] / r0["gain_exact"] == pytest.approx(1.021, abs=1e-3)
    # the walk, the pair and the curve's own figures stay; the quotient follows the gain
    assert (r["k_lo"], r["band"], r["vint_cal"], r["k_int"]) == (r0["k_lo"], r0["band"], r0["vint_cal"], r0["k_int"])
    assert r["quotient"] == pytest.approx(r0["quotient"] * r0["gain_exact"] / r["gain_exact"])


@pytest.mark.parametrize("taps", [[0.4 + 0.03 * k for k in range(15)],          # fifteen
                                  [0.4 + 0.03 * k for k in range(15)] + [0.8],  # the last below the one before
                                  [0.4 + 0.03 * k for k in range(15)] + [math.nan]])
def test_the_trim_refuses_taps_that_are_not_a_ladders(taps):
    with pytest.raises(lp.PrestageError):
        lp.ring_figures(CASE / "loop_ring.txt", 1.2, 4, 8, taps)


def test_the_bias_benches_taps_are_read_in_order_and_refused_when_missing_or_falling():
    figs = {f"tap{k}_v": 0.375 + 0.03 * k for k in range(16)}
    assert lp.bias_taps(figs) == pytest.approx([0.375 + 0.03 * k for k in range(16)])
    del figs["tap15_v"]
    with pytest.raises(lp.PrestageError, match="tap15_v"):
        lp.bias_taps(figs)
    figs["tap15_v"] = 0.7
    with pytest.raises(lp.PrestageError, match="do not rise"):
        lp.bias_taps(figs)


# ---- the loop that the trim leaves (trim_response) ------------------------------------------------------------

def test_the_trimmed_loop_is_the_design_equations_loop_at_the_sets_values_and_the_lag():
    p = one_band_set()
    bw, peaking, margin, delay = lp.trim_response(p, 4, 8, 0.628)
    assert delay == loop_run.PROP_LAG
    # the set's K_int at 0.628 V: 0.8 GHz/V + 2 x 0.3 GHz/V^2 x (0.628 - 0.585) V (one_band_ring's parabola)
    values = loop_run.loop_values(p, 4, 8, 0.628)
    assert values["k_int"] == pytest.approx(0.8e9 + 2 * 0.3e9 * 0.043, rel=1e-3)
    assert values["i_prop"] == pytest.approx(45.8e-6) and values["i_int"] == pytest.approx(20.05e-6)
    assert (bw, peaking, margin) == pytest.approx(loop_design.response(values, delay=loop_run.PROP_LAG))
    # the lag's share: without it the same loop peaks less and its bandwidth is lower
    bw0, peak0, _ = loop_design.response(values)
    assert peak0 < peaking and bw0 < bw
    # twice the proportional current: the crossover about twice as high, and the loop better damped
    p2 = dict(p)
    p2["ipu0"], p2["ipd0"] = 2 * p["ipu0"], 2 * p["ipd0"]      # the set keeps pc 8's currents as its pc = 0 ones
    bw2, peak2, _, _ = lp.trim_response(p2, 4, 8, 0.628)
    assert 1.6 < bw2 / bw < 2.2 and peak2 < peaking


def test_the_trimmed_loop_refuses_a_pc_or_band_the_set_does_not_know():
    with pytest.raises(lp.PrestageError):
        lp.trim_response(one_band_set(), 4, 9, 0.628)
    with pytest.raises(lp.PrestageError):
        lp.trim_response(one_band_set(), 5, 8, 0.628)
