"""The load benches' measures (benches/buf_load.sp, benches/sampler_load.sp) on stand-in circuits of ideal elements
(tests/cases/load_bench_mock): each deck's whole control runs with ngspice on capacitors and resistors whose
half-cycle charges have closed forms.

A capacitor C on an input reads C in every half-cycle figure (its charge over a half-cycle is C times the swing). A
resistor R to ground on an input whose voltage is Vdc + A cos(w t) adds Vdc T / (4 A R) to the rising half-cycle's
figure and takes it from the falling one's (the mean voltage times T/2 over R, over the swing 2A); to the mid-level
only it adds (Vdc T/4 - A T/(2 pi)) / (A R) rising and takes (Vdc T/4 + A T/(2 pi)) / (A R) falling. The stand-ins
are ideal sines of 2.3 V +- 0.2 V at 2 GHz behind 50 Ohm.
"""

import math

import pytest

from sim import blocks

ROOT = blocks.ROOT
MOCK = ROOT / "tests" / "cases" / "load_bench_mock"
BANNER = "*------------------------------------------------------------ "
T = 0.5e-9
VDC, AMP = 2.3, 0.2


def mock_deck(bench, dut, path, replace=()):
    """The bench deck with its stimulus, DUT and loads replaced by the stand-in `dut`."""
    text = (ROOT / "benches" / bench).read_text()
    a, b = text.index(BANNER + "stimulus"), text.index(BANNER + "measures")
    mock = (MOCK / dut).read_text()
    for old, new in replace:
        assert old in mock
        mock = mock.replace(old, new)
    path.write_text(text[:a] + BANNER + "stimulus (the stand-in)\n" + mock + text[b:])
    return path


def run(tmp_path, bench, dut, params, want, replace=()):
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2 vdd25=2.5\n")
    cells.write_text("* no cells\n")
    deck = mock_deck(bench, dut, tmp_path / bench, replace)
    mp = pytest.MonkeyPatch()
    mp.setenv("SPICE_USERINIT_DIR", str(init))
    try:
        figs, _, _ = blocks.run_bench(deck, tmp_path / "run", header, cells, want, params=params)
    finally:
        mp.undo()
    return figs


BUF_WANT = ["load_diff_max_ff", "edge_diff_max_ff", "power_mw", "buf_power25_mw", "vce_max_v", "vce_hv_max_v"]
NONE = 1e15


def buf(tmp_path, **p):
    params = {"cbp": 3e-15, "rbp": NONE, "cbn": 3.2e-15, "clp": 3.1e-15, "rlp": NONE, "cln": 2.7e-15}
    params.update(p)
    return run(tmp_path, "buf_load.sp", "buf_dut.sp", params, BUF_WANT)


def test_buf_capacitors_read_as_themselves_in_every_half_cycle(tmp_path):
    figs = buf(tmp_path)
    for run_ in ("ring", "low"):
        for k in (1, 2):
            for edge in ("rise", "fall"):
                for kind in ("load", "edge"):
                    assert figs[f"{run_}_{kind}_buf_inp_{edge}{k}_ff"] == pytest.approx(3.0, abs=0.01)
                    assert figs[f"{run_}_{kind}_buf_inn_{edge}{k}_ff"] == pytest.approx(3.2, abs=0.01)
                    assert figs[f"{run_}_{kind}_bl_inp_{edge}{k}_ff"] == pytest.approx(3.1, abs=0.01)
                    assert figs[f"{run_}_{kind}_bl_inn_{edge}{k}_ff"] == pytest.approx(2.7, abs=0.01)
        assert figs[f"{run_}_swing_mv"] == pytest.approx(2 * AMP * 1e3, rel=1e-3)
    # the larger difference is inn's 0.5 fF, not inp's 0.1
    assert figs["load_diff_max_ff"] == pytest.approx(0.5, abs=0.01)
    assert figs["edge_diff_max_ff"] == pytest.approx(0.5, abs=0.01)


def test_buf_the_larger_difference_either_way_round(tmp_path):
    figs = buf(tmp_path, cbp=3.1e-15, cbn=2.7e-15, clp=3e-15, cln=3.2e-15)
    assert figs["load_diff_max_ff"] == pytest.approx(0.5, abs=0.01)


def r_terms(r):
    """(rise, fall, edge rise, edge fall) that R to ground adds to an input's figures, fF (closed form)."""
    vdc = VDC * r / (r + 50)
    half = vdc * T / (4 * AMP * r)
    edge_rise = (vdc * T / 4 - AMP * T / (2 * math.pi)) / (AMP * r)
    edge_fall = (vdc * T / 4 + AMP * T / (2 * math.pi)) / (AMP * r)
    return half * 1e15, -half * 1e15, edge_rise * 1e15, -edge_fall * 1e15


@pytest.mark.parametrize("on", ["buf", "bl"])
def test_buf_a_resistor_splits_rise_and_fall(tmp_path, on):
    r = 1e6
    p = {"cbp": 3e-15, "clp": 3e-15, "cbn": 3e-15, "cln": 3e-15}
    p["rbp" if on == "buf" else "rlp"] = r
    figs = buf(tmp_path, **p)
    rise, fall, erise, efall = r_terms(r)
    assert figs[f"ring_load_{on}_inp_rise1_ff"] == pytest.approx(3 + rise, abs=0.01)
    assert figs[f"ring_load_{on}_inp_fall1_ff"] == pytest.approx(3 + fall, abs=0.01)
    assert figs[f"ring_edge_{on}_inp_rise1_ff"] == pytest.approx(3 + erise, abs=0.01)
    assert figs[f"ring_edge_{on}_inp_fall1_ff"] == pytest.approx(3 + efall, abs=0.01)
    assert figs["load_diff_max_ff"] == pytest.approx(rise, abs=0.01)
    # the edge figures differ more on the falling half: the worst is that one
    assert figs["edge_diff_max_ff"] == pytest.approx(-efall, abs=0.01)


def test_buf_power_and_breakdown(tmp_path):
    figs = buf(tmp_path)
    assert figs["power_mw"] == pytest.approx(1.0, rel=1e-3)         # 0.4 mA from 2.5 V
    assert figs["buf_power25_mw"] == pytest.approx(2.5, rel=1e-3)   # 1 mA
    # npn13G2 and npn13G2v apart: the largest of all (qsi1) is an npn13G2v
    breakdown(figs, {"qi1": 1.05, "qi2": 1.00, "qsi1": 1.45, "qsi2": 1.15, "qa1": 0.90, "qa2": 0.85, "qt1": 0.50,
                     "qt2": 0.45, "qt3": 0.40, "qu1": 1.10, "qu2": 1.15, "qe": 1.39}, 1.15, 1.45)


def breakdown(figs, expect, vce_max, vce_hv_max):
    """Each HBT's Vce figure, and the largest of the npn13G2 and of the npn13G2v, as the mock's DC levels give."""
    for name, v in expect.items():
        assert figs[f"vce_{name}_v"] == pytest.approx(v, abs=1e-6)
    assert figs["vce_max_v"] == pytest.approx(vce_max, abs=1e-6)
    assert figs["vce_hv_max_v"] == pytest.approx(vce_hv_max, abs=1e-6)


def fails(tmp_path, bench, dut, params, want, replace):
    """The deck on a garbled stand-in must end in an ngspice error, which voids the run."""
    with pytest.raises(blocks.BlockError, match="reported 'Error:'"):
        run(tmp_path, bench, dut, params, want, replace=replace)


def test_buf_a_flat_input_fails(tmp_path):
    fails(tmp_path, "buf_load.sp", "buf_dut.sp",
          {"cbp": 3e-15, "rbp": NONE, "cbn": 3e-15, "clp": 3e-15, "rlp": NONE, "cln": 3e-15}, BUF_WANT,
          [("Vsnm snm 0 sin(2.3 -0.2 {fin} 0 0 90)", "Vsnm snm 0 2.3")])


SMP_WANT = ["load_diff_max_ff", "edge_diff_max_ff", "power_mw", "vce_max_v", "vce_hv_max_v", "ck_margin_ps",
            "ring_held_smp_mv", "ring_held_sl_mv", "low_held_smp_mv", "low_held_sl_mv"]


def sampler(tmp_path, **p):
    params = {"csp": 4.5e-15, "csh": 1e-15, "csn": 4.6e-15, "clp": 4.6e-15, "clh": 0.0, "cln": 4.6e-15}
    params.update(p)
    return run(tmp_path, "sampler_load.sp", "sampler_dut.sp", params, SMP_WANT)


def test_sampler_the_clock_state_and_the_worst_window(tmp_path):
    figs = sampler(tmp_path)
    for run_ in ("ring", "low"):
        for k in (1, 2):
            for edge in ("rise", "fall"):
                # clock high: the sampler's inp reads 5.5 fF; clock low 4.5; its inn and the load cell 4.6
                assert figs[f"{run_}_hold_load_smp_inp_{edge}{k}_ff"] == pytest.approx(5.5, abs=0.01)
                assert figs[f"{run_}_track_load_smp_inp_{edge}{k}_ff"] == pytest.approx(4.5, abs=0.01)
                assert figs[f"{run_}_hold_load_smp_inn_{edge}{k}_ff"] == pytest.approx(4.6, abs=0.01)
                assert figs[f"{run_}_track_load_sl_inp_{edge}{k}_ff"] == pytest.approx(4.6, abs=0.01)
    # the worst is the hold window's inp, 0.9 fF (0.1 while tracking)
    assert figs["load_diff_max_ff"] == pytest.approx(0.9, abs=0.01)
    assert figs["edge_diff_max_ff"] == pytest.approx(0.9, abs=0.01)


def test_sampler_the_worst_either_way_round(tmp_path):
    figs = sampler(tmp_path, csp=4.6e-15, csh=0.0, clp=4.5e-15, clh=1e-15)
    assert figs["ring_hold_load_sl_inp_rise1_ff"] == pytest.approx(5.5, abs=0.01)
    assert figs["load_diff_max_ff"] == pytest.approx(0.9, abs=0.01)


def test_sampler_held_margin_power_and_breakdown(tmp_path):
    figs = sampler(tmp_path)
    assert figs["ring_held_smp_mv"] == pytest.approx(-250, abs=1e-3)
    assert figs["ring_held_sl_mv"] == pytest.approx(-260, abs=1e-3)
    # the clock crosses at 41.30 ns, the data at 41.25 and 41.50 ns (less the 50 Ohm's lag, a fraction of a ps)
    assert figs["ck_margin_ps"] == pytest.approx(50, abs=1)
    assert figs["power_mw"] == pytest.approx(0.75, rel=1e-3)
    breakdown(figs, {"qtd": 1.00, "qm1": 1.25, "qm2": 1.20, "qtm": 0.65, "qcm1": 0.75, "qcm2": 0.80, "qk1": 0.64,
                     "qk2": 0.85, "qcm3": 1.35, "qm3": 0.80, "qm4": 0.58, "qts": 1.40}, 1.35, 1.40)


def test_sampler_a_flat_input_fails(tmp_path):
    fails(tmp_path, "sampler_load.sp", "sampler_dut.sp",
          {"csp": 4.5e-15, "csh": 0.0, "csn": 4.6e-15, "clp": 4.6e-15, "clh": 0.0, "cln": 4.6e-15}, SMP_WANT,
          [("Rsnm2 sn inm2 50", "Rsnm2 vdd25 inm2 50")])
