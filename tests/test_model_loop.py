"""The closed loop's tone measurement (model/closedloop.py) and the model run's reference (model/loopmodel.py)."""

import math

import numpy as np
import pytest

from model import closedloop as cl
from model import loop_design as ld
from model import loopmodel as lm


def design_form():
    p = ld.design(0.85e9, 0.3e9, 21e-6, 48e-6)
    form = (p["i_int"] * p["k_int"] / (p["c_int"] * 20), p["i_prop"] * p["r"] * p["k_prop"] / 20,
            p["r"] * p["c_p"], 0.0)
    return p, form


def synthetic(form, t_mod=0.3e-6, noise=0.0, trend=0.0):
    t = np.arange(0, 8e-6, 1e-9)
    out = trend * (t - 4e-6) + 0.3
    for f, a in cl.tones():
        h = cl.loop_h(f, form)
        out = out + abs(h) * a * cl.F_REF * np.sin(2 * math.pi * f * (t - t_mod) + np.angle(h))
    out = out + np.random.default_rng(7).normal(0, noise, len(t))
    return t, out * cl.N


def test_loop_form_matches_the_design_equations():
    p, form = design_form()
    bw, peak = cl.bandwidth(form)
    assert bw == pytest.approx(p["bw"], rel=1e-4)
    assert peak == pytest.approx(p["peaking_db"], abs=1e-3)


def test_measure_recovers_a_known_loop_with_noise_and_drift():
    p, form = design_form()
    t, pherr = synthetic(form, noise=3e-4, trend=1e4)
    res = cl.measure(t, pherr, cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)
    assert res["bw_hz"] == pytest.approx(p["bw"], rel=0.02)
    assert res["peaking_db"] == pytest.approx(p["peaking_db"], abs=0.1)


def test_measure_sees_a_doubled_gain_and_a_sign_error():
    p, form = design_form()
    ki, kp, tau, d = form
    t, pherr = synthetic((2 * ki, 2 * kp, tau, d))
    res = cl.measure(t, pherr, cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)
    assert res["bw_hz"] > 1.5 * p["bw"]
    t, pherr = synthetic(form)
    with pytest.raises(cl.LoopError):
        cl.measure(t, -pherr, cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)


def test_measure_refuses_a_short_or_garbled_record():
    _, form = design_form()
    t, pherr = synthetic(form)
    with pytest.raises(cl.LoopError):
        cl.measure(t[:3000], pherr[:3000], cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)
    bad = pherr.copy()
    bad[4000] = np.nan
    with pytest.raises(cl.LoopError):
        cl.measure(t, bad, cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)


def test_reference_edges_plain_offset_tones_and_stop():
    r, f = lm.reference_edges(100e-9, first=10e-9)
    assert np.allclose(r, 10e-9 + 10e-9 * np.arange(len(r)))
    assert np.allclose(f, r[:len(f)] + 5e-9)
    r, _ = lm.reference_edges(1e-6, first=10e-9, offset=0.05)
    assert np.allclose(np.diff(r), 10e-9 / 1.05)
    # a 1 MHz tone of 80 ps: an edge moves earlier by the tone's phase (a phase lead)
    r, _ = lm.reference_edges(2e-6, first=10e-9, tones=[(1e6, 80e-12)])
    k = np.arange(len(r))
    nominal = 10e-9 + k * 10e-9
    shift = -80e-12 * np.sin(2 * math.pi * 1e6 * nominal)
    assert np.max(np.abs(r - nominal - shift)) < 2e-12
    r, f = lm.reference_edges(1e-6, first=10e-9, t_stop=0.5e-6 - 2.5e-9)
    assert r[-1] < 0.5e-6 and f[-1] > r[-1] and len(r) == 49


def test_standin_schedule_and_host_program():
    lv = {n: 0 for n in lm.LEVEL_NETS}
    lines = lm.standin([(0.0, lv), (1e-6, {"hold": 1})], 1.2)
    hold = [x for x in lines if x.startswith("Vsi_hold ")][0]
    assert "1e-06 0" in hold and "1.2" in hold
    with pytest.raises(lm.ModelError):
        lm.standin([(0.0, {"hold": 0})], 1.2)
    text = lm.host_program([("w", 3, 258, 10), ("r", 4, 0, 2)])
    assert "HOST_N = 2" in text and "{2'd1, 4'd3, 16'd258, 20'd10}" in text
    with pytest.raises(lm.ModelError):
        lm.host_program([("w", 16, 0, 0)])


def test_check_log_fails_on_errors_and_counts_small_reversals():
    assert lm.check_log("all well\n") == []
    small = "Error: time reversal (1.270006425e-05->1.270005783e-05) in Icarus Shim VPI!\n"
    got = lm.check_log(small * 2)
    assert len(got) == 2 and got[0] == pytest.approx(6.42e-12, rel=1e-3)
    with pytest.raises(lm.ModelError):
        lm.check_log("Error: time reversal (1.3e-05->1.2e-05) in Icarus Shim VPI!\n")
    with pytest.raises(lm.ModelError):
        lm.check_log(small + "Error: measure failed\n")
    with pytest.raises(lm.ModelError):
        lm.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_measure_refuses_a_fit_without_a_tone_below_its_peak():
    # the design loop peaks near 0.6 MHz (|H| rises from 0.25 to 0.5 MHz there); tones from 1 MHz up have none
    # below the peak
    _, form = design_form()
    f_peak, peaking = cl.peak(form)
    assert 0.25e6 < f_peak < 1.0e6 and peaking > 0.5
    t, pherr = synthetic(form)
    high = [(f, a) for f, a in cl.tones() if f >= 1.0e6]
    out = 0.3 * np.ones_like(t)
    for f, a in high:
        h = cl.loop_h(f, form)
        out = out + abs(h) * a * cl.F_REF * np.sin(2 * math.pi * f * (t - 0.3e-6) + np.angle(h))
    with pytest.raises(cl.LoopError, match="below the peak"):
        cl.measure(t, out * cl.N, high, 0.3e-6, 10e-9, 3e-6, 7e-6)
    res = cl.measure(t, pherr, cl.tones(), 0.3e-6, 10e-9, 3e-6, 7e-6)
    assert res["peak_hz"] == pytest.approx(f_peak, rel=0.05)


def test_peak_of_a_loop_without_peaking_is_none():
    # a first-order loop k/(s + k): |H| never above 1
    assert cl.peak((1e6, 1e6, 1e-12, 1e-12))[1] < 0.01


def test_linearity_compares_the_tone_below_the_peak_in_both_orders():
    a = {"points": [(0.25e6, 0.40), (0.5e6, 0.80)]}
    b = {"points": [(0.25e6, 0.45), (0.5e6, 2.00)]}
    assert cl.linearity(a, b) == pytest.approx(0.05)
    assert cl.linearity(b, a) == pytest.approx(-0.05)
    c = {"points": [(0.25e6, 0.55), (0.5e6, 0.80)]}
    with pytest.raises(cl.LoopError, match="not linear"):
        cl.linearity(a, c)
    with pytest.raises(cl.LoopError, match="not linear"):
        cl.linearity(c, a)
    with pytest.raises(cl.LoopError, match="no point"):
        cl.linearity(a, {"points": [(0.5e6, 0.8)]})


def test_deck_averages_go_before_the_print_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(lm, "compile_va", lambda folder: [tmp_path / "x.osdi"])
    p = {name: 1.0 for name in lm.mparams.REQUIRED}
    text = lm.deck(tmp_path, p, [], 2e-6, averages=[("static_up", "upa", 1e-6, 1.5e-6)])
    lines = text.splitlines()
    k = lines.index("meas tran static_up_m avg v(upa) from=1e-06 to=1.5e-06")
    assert lines[k - 1].startswith("tran ") and lines[k + 3].startswith("linearize")
    with pytest.raises(lm.ModelError):
        lm.deck(tmp_path, p, [], 2e-6, averages=[("static_up", "upa", 1.5e-6, 3e-6)])
    (tmp_path / "run.log").write_text("static_up = 1.5e-02\nstatic_dn = nan\n")
    assert lm.run_averages(tmp_path, ["static_up"]) == {"static_up": pytest.approx(0.015)}
    with pytest.raises(lm.ModelError, match="static_dn"):
        lm.run_averages(tmp_path, ["static_up", "static_dn"])


def test_tones_put_the_lowest_at_four_times_the_amplitude():
    got = cl.tones(100e-12)
    assert got[0] == (0.25e6, pytest.approx(400e-12))
    assert all(a == pytest.approx(100e-12) for _, a in got[1:])
    assert [f for f, _ in got] == sorted(f for f, _ in got) and len(got) == 11
