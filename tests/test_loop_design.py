"""The loop's design equations against answers known in closed form, and against the behavioural deck."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop_design as L

ROOT = Path(__file__).resolve().parents[1]


def first_order(w_c):
    """A loop with the integral path and the ripple pole made negligible: H = w_c / (s + w_c)."""
    return {"n": 20, "k_int": 1.0, "k_prop": 1e8, "i_int": 1e-30, "i_prop": 1e-4, "c_int": 1.0,
            "r": w_c * 20 / (1e-4 * 1e8), "c_p": 1e-30}


def deck_values():
    """The loop values that benches/loop_values.inc gives the decks, under model/loop_design.py's names."""
    values = (ROOT / "benches/loop_values.inc").read_text()
    p = {"n": 20}
    names = {"kint": "k_int", "kprop": "k_prop", "iint": "i_int", "iprop": "i_prop", "rp": "r", "cint": "c_int", "cp": "c_p"}
    for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", values):
        if name in names:
            p[names[name]] = float(value)
    if len(p) != len(names) + 1:
        raise ValueError("benches/loop_values.inc lacks a loop value")
    return p


def test_first_order_loop_has_its_crossover_as_bandwidth():
    w_c = 2 * math.pi * 1e6
    bw, peaking, margin = L.response(first_order(w_c))
    # -3 dB (not -3.01 dB) of w_c / (s + w_c) lies at sqrt(10**0.3 - 1) times the crossover
    assert bw == pytest.approx(1e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-5)
    assert peaking == pytest.approx(0.0, abs=1e-3)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_design_meets_bandwidth_and_peaking():
    p = L.design(800e6, 350e6)
    assert p["bw"] == pytest.approx(2e6, rel=1e-3)
    assert 0.5 < p["peaking_db"] < 1.5
    assert p["w_c"] / p["w_z"] == pytest.approx(L.ALPHA)


def test_more_proportional_gain_means_less_resistance():
    low, high = L.design(800e6, 200e6), L.design(800e6, 400e6)
    assert high["r"] == pytest.approx(low["r"] / 2, rel=1e-3)


def test_step_error_starts_at_the_step_and_decays():
    p = L.design(800e6, 350e6)
    e = L.step_error(p, 50e-12, np.array([0.0, 50e-9, 3e-6]))
    assert e[0] == pytest.approx(50e-12, rel=1e-6)
    assert 0 < e[1] < 50e-12
    assert abs(e[2]) < 1e-12
    assert L.step_error(p, -50e-12, np.array([0.0]))[0] == pytest.approx(-50e-12, rel=1e-6)


@pytest.mark.parametrize("k_int, k_prop", [(0.0, 350e6), (800e6, -1.0)])
def test_design_refuses_gains_that_are_not_positive(k_int, k_prop):
    with pytest.raises(ValueError):
        L.design(k_int, k_prop)


def test_behavioural_deck_agrees_with_the_equations():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    p = deck_values()
    bw, peaking, _ = L.response(p)
    run = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=ROOT / "benches", capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    got = dict(re.findall(r"^(bw_mhz|peaking_db) = ([-+0-9.eE]+)$", run.stdout, re.M))
    assert float(got["bw_mhz"]) == pytest.approx(bw / 1e6, rel=0.01)
    assert float(got["peaking_db"]) == pytest.approx(peaking, abs=0.05)


def second_order(a, b):
    """A loop whose ripple pole is negligible: phi' = -a phi - f_int / f_out, f_int' = b phi."""
    k_prop, i_prop, i_int, c_int = 1e8, 1e-4, 1e-5, 1e-10
    r = a * 20 * 100e6 / (k_prop * i_prop * 100e6)
    return {"n": 20, "k_int": b * c_int / (i_int * 100e6), "k_prop": k_prop, "i_int": i_int, "i_prop": i_prop,
            "c_int": c_int, "r": r, "c_p": 1e-22}


def test_preset_pull_is_the_slow_pole_times_the_start_error():
    # with the ripple pole out of the way the loop is second order: s^2 + a s + b / f_out = 0, and the start
    # state on the fast mode has f_int(0) = f_out * slow_pole * phi0, a share slow_pole * phi0 of f_out
    a, b, f_out = 2 * math.pi * 1.5e6, 2e19, 2e9
    slow = (-a + math.sqrt(a * a - 4 * b / f_out)) / 2
    p = second_order(a, b)
    assert L.preset_pull(p, 300e-12) == pytest.approx(slow * 300e-12, rel=1e-3)
    # fb late (positive start error) asks for a slower ring, and the pull scales with the start error
    assert L.preset_pull(p, 300e-12) < 0 < L.preset_pull(p, -300e-12)
    assert L.preset_pull(p, 600e-12) == pytest.approx(2 * L.preset_pull(p, 300e-12), rel=1e-9)


def test_preset_pull_start_settles_without_the_slow_tail():
    # the averaged loop of the design, stepped by Euler: from the pulled preset the error is under 2% of the
    # start at 500 ns, where the unpulled start still carries its slow tail (over 8%)
    p = L.design(880e6, 305e6, i_int=21.2e-6, i_prop=48.2e-6)
    f_out, f_ref, dt = 2e9, 100e6, 0.05e-9

    def error_at(t_end, pull):
        phi, f_int, v = 300e-12, pull * f_out, 0.0
        for _ in range(int(t_end / dt)):
            f_int += p["k_int"] * p["i_int"] * phi * f_ref / p["c_int"] * dt
            v += (p["i_prop"] * phi * f_ref - v / p["r"]) / p["c_p"] * dt
            phi -= (f_int + p["k_prop"] * v) / f_out * dt
        return phi

    assert abs(error_at(500e-9, L.preset_pull(p, 300e-12))) < 0.02 * 300e-12
    assert abs(error_at(500e-9, 0.0)) > 0.08 * 300e-12


def test_window_error_starts_at_the_start_error_and_refuses_an_empty_window():
    p = L.design(800e6, 350e6)
    e = L.window_error(p, 300e-12, 0.0, 0, 3)
    assert e[0] == pytest.approx(300e-12, rel=1e-9)
    assert abs(e[2]) < abs(e[0])
    # a ring preset faster (positive offset) pulls the error in sooner: less error at edge 10
    assert L.window_error(p, 300e-12, 1e-4, 10, 1)[0] < L.window_error(p, 300e-12, 0.0, 10, 1)[0]
    with pytest.raises(ValueError):
        L.window_error(p, 300e-12, 0.0, 0, 0)
    with pytest.raises(ValueError):
        L.window_error(p, 300e-12, 0.0, -1, 10)


def test_spice_values_name_the_run_of_their_gains(capsys):
    source = "ring bench and pump bench, typ, signoff sim, 2026-12-19, commit abc1234"
    assert L.main(["--k-int", "880", "--k-prop", "305", "--spice", "--source", source]) == 0
    header = capsys.readouterr().out.splitlines()[:2]
    assert header[0].startswith("* loop values printed by model/loop_design.py --k-int 880 --k-prop 305")
    assert header[1] == f"* gains and currents from: {source}"


@pytest.mark.parametrize("source", [None, "", "  "])
def test_spice_values_without_their_source_are_refused(capsys, source):
    argv = ["--k-int", "880", "--k-prop", "305", "--spice"] + ([] if source is None else ["--source", source])
    with pytest.raises(SystemExit) as stop:
        L.main(argv)
    assert stop.value.code != 0
    assert ".param" not in capsys.readouterr().out


def test_a_delay_round_a_first_order_loop_takes_its_phase_at_the_crossover():
    # G = w_c e^(-sD) / s: |G| is 1 at w_c whatever D, and the phase margin is 90 degrees less w_c D
    w_c, delay = 2 * math.pi * 1e6, 20e-9
    bw0, peak0, margin0 = L.response(first_order(w_c))
    bw, peak, margin = L.response(first_order(w_c), delay=delay)
    assert margin == pytest.approx(90.0 - math.degrees(w_c * delay), abs=0.2)
    assert margin0 - margin == pytest.approx(7.2, abs=0.2)
    assert bw > bw0 and peak0 == pytest.approx(0.0, abs=1e-3)
    # at 45 degrees of margin (D = 125 ns) the same loop peaks: |H| = 1 / |1 - e^(-j pi / 4) j| at w_c, 2.3 dB
    _, peak45, margin45 = L.response(first_order(w_c), delay=125e-9)
    assert margin45 == pytest.approx(45.0, abs=0.2)
    assert peak45 >= 20 * math.log10(1 / abs(1 - 1j * np.exp(-1j * math.pi / 4))) - 1e-3
    assert L.response(first_order(w_c), delay=0.0) == pytest.approx((bw0, peak0, margin0))


def test_a_delay_raises_the_dual_path_loops_peaking():
    p = L.design(800e6, 350e6)
    _, base, _ = L.response(p)
    _, delayed, _ = L.response(p, delay=5e-9)
    _, longer, _ = L.response(p, delay=10e-9)
    assert base < delayed < longer


@pytest.mark.parametrize("change", [{"delay": -1e-9}, {"delay": math.nan}, {"drop": "c_int"}, {"i_prop": -1e-6},
                                    {"k_prop": math.inf}])
def test_the_response_refuses_a_loop_value_or_delay_that_is_not_one(change):
    p = dict(L.design(800e6, 350e6))
    delay = change.pop("delay", 0.0)
    if "drop" in change:
        del p[change.pop("drop")]
    p.update(change)
    with pytest.raises(ValueError):
        L.response(p, delay=delay)
