"""The loop run's measurements on edge trains and waveforms with known answers.

Times are in seconds: every comparison of a time names its absolute scale (FS, a femtosecond), so that a
picosecond error is never compared with numpy's default tolerance of 10 ns.
"""

import numpy as np
import pytest

from model import lockmeas as M
from model.waves import WaveError

FS = 1e-15


def edges(n, period=10e-9, start=20e-9):
    return start + period * np.arange(n)


def test_error_sign_is_fb_minus_ref():
    ref = edges(5)
    t, e = M.phase_errors(ref, ref + 300e-12)
    np.testing.assert_allclose(e, 300e-12, rtol=0, atol=FS)
    np.testing.assert_allclose(t, ref, rtol=0, atol=FS)
    t, e = M.phase_errors(ref, ref - 300e-12)
    np.testing.assert_allclose(e, -300e-12, rtol=0, atol=FS)


def test_each_ref_edge_takes_its_nearest_fb_edge():
    # fb edges 3 ns late and 4 ns early around each ref edge: the nearer (3 ns late) is the partner
    ref = edges(5)
    fb = np.sort(np.r_[ref + 3e-9, ref + 6e-9])
    t, e = M.phase_errors(ref, fb)
    np.testing.assert_allclose(e, 3e-9, rtol=0, atol=FS)
    fb = np.sort(np.r_[ref - 3e-9, ref + 4e-9])
    t, e = M.phase_errors(ref, fb)
    np.testing.assert_allclose(e, -3e-9, rtol=0, atol=FS)


def test_start_error_is_the_first_pair():
    ref = edges(5)
    fb = ref - np.array([400e-12, 100e-12, 50e-12, 10e-12, 0.0])
    t, e = M.phase_errors(ref, fb)
    assert M.start_error(t, e) == pytest.approx(400e-12, abs=FS)


@pytest.mark.parametrize("order", [1, -1])
def test_window_error_takes_the_largest_in_either_order(order):
    ref = edges(10)
    fb = ref + order * np.array([1, 2, 3, 12, 4, 5, 6, 7, 8, 9]) * 1e-12
    t, e = M.phase_errors(ref, fb)
    assert M.window_error(t, e, ref[0], ref[-1] + 1e-9, 10) == pytest.approx(12e-12, abs=FS)
    fb = ref + order * np.array([9, 8, 7, 6, 5, 4, 3, 2, 1, 12]) * 1e-12
    t, e = M.phase_errors(ref, fb)
    assert M.window_error(t, e, ref[0], ref[-1] + 1e-9, 10) == pytest.approx(12e-12, abs=FS)


def test_window_holds_its_first_edge_and_not_its_last():
    # errors 1..10 ps at edges 0..9: the window [edge 3, edge 7) holds edges 3..6, largest 7 ps
    ref = edges(10)
    t, e = M.phase_errors(ref, ref + np.arange(1, 11) * 1e-12)
    assert M.window_error(t, e, ref[3], ref[7], 4) == pytest.approx(7e-12, abs=FS)
    with pytest.raises(WaveError):
        M.window_error(t, e, ref[3], ref[7] + 1e-12, 4)


def test_window_with_too_few_edges_fails():
    ref = edges(5)
    t, e = M.phase_errors(ref, ref)
    with pytest.raises(WaveError):
        M.window_error(t, e, ref[0], ref[-1] + 1e-9, 10)


def test_no_fb_edges_fails():
    with pytest.raises(WaveError):
        M.phase_errors(edges(5), [])


def square(t, period, duty):
    return np.where((t % period) < duty * period, 1.0, -1.0)


def test_min_pulse_finds_the_narrow_low_of_one_output():
    t = np.linspace(0, 20e-9, 400001)
    outputs = {"ck0": square(t, 500e-12, 0.5), "ck1": square(t, 500e-12, 0.56)}
    assert M.min_pulse_pct(t, outputs, 1e-9) == pytest.approx(44.0, abs=0.1)
    outputs = {"ck0": square(t, 500e-12, 0.56), "ck1": square(t, 500e-12, 0.5)}
    assert M.min_pulse_pct(t, outputs, 1e-9) == pytest.approx(44.0, abs=0.1)


def test_min_pulse_counts_a_runt_pulse():
    t = np.linspace(0, 20e-9, 400001)
    x = square(t, 500e-12, 0.5)
    x[(t > 10.30e-9) & (t < 10.35e-9)] = 1.0   # a 50 ps high runt inside the low half from 10.25 ns
    assert M.min_pulse_pct(t, {"ck0": x}, 1e-9) < 11


def test_dead_output_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(WaveError):
        M.min_pulse_pct(t, {"ck0": square(t, 500e-12, 0.5), "ck1": np.zeros_like(t) - 1}, 1e-9)


def test_power_is_the_time_average():
    t = np.linspace(0, 10e-9, 1001)
    p25 = np.where(t < 5e-9, 0.1, 0.3)
    p12 = np.full_like(t, 0.01)
    assert M.mean_power(t, [p25, p12], 0, 10e-9) == pytest.approx(0.21, abs=1e-4)
    # only the window counts: 0.1 W before 5 ns, 0.3 W after
    assert M.mean_power(t, [p25, p12], 0, 4e-9) == pytest.approx(0.11, abs=1e-6)
    assert M.mean_power(t, [p25, p12], 6e-9, 10e-9) == pytest.approx(0.31, abs=1e-6)
    with pytest.raises(WaveError):
        M.mean_power(t, [p25], 20e-9, 30e-9)


def test_trend_is_the_lines_change_over_the_window_in_either_direction():
    ref = edges(10)
    for slope in (1.5e-12, -0.7e-12):
        wiggle = np.array([0.3, -0.3] * 5) * 1e-12           # alternating: no trend of its own
        e = 8e-12 + slope * np.arange(10) + wiggle
        t, err = M.phase_errors(ref, ref + e)
        assert M.trend(t, err, ref[0], ref[-1] + 1e-9, 10) == pytest.approx(9 * slope, abs=0.2e-12)
    t, err = M.phase_errors(ref, ref + 5e-12)
    assert M.trend(t, err, ref[0], ref[-1] + 1e-9, 10) == pytest.approx(0, abs=FS)
    with pytest.raises(WaveError):
        M.trend(t, err, ref[0], ref[-1] + 1e-9, 9)


def test_flag_periods_count_from_the_last_edge_to_the_flags_first_rise_after_it():
    t = np.linspace(0, 100e-9, 100001)
    flag = np.where((t > 10e-9) & (t < 20e-9), 1.2, 0.0) + np.where(t > 62.5e-9, 1.2, 0.0)
    assert M.flag_periods(t, flag, 1.2, 31e-9) == pytest.approx(3.15, abs=1e-3)
    assert M.flag_periods(t, flag, 1.2, 5e-9) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(WaveError):
        M.flag_periods(t, flag, 1.2, 70e-9)


def test_step_agreement_takes_each_run_from_its_own_value_before_the_step():
    n = 30
    e = np.full(n, 7e-12)
    e[10:] = 7e-12 - 50e-12 * np.exp(-np.arange(n - 10) / 5)
    m = e - 4e-12                                          # a constant offset: no difference in the response
    assert M.step_agreement(m, e, 9, 20, 50e-12) == pytest.approx(0, abs=1e-9)
    m2 = m.copy()
    m2[13] -= 6e-12                                        # one edge 6 ps off: 12% of the step, either sign
    assert M.step_agreement(m2, e, 9, 20, 50e-12) == pytest.approx(12, abs=1e-6)
    assert M.step_agreement(e, m2, 9, 20, 50e-12) == pytest.approx(12, abs=1e-6)
    m3 = m.copy()
    m3[9] += 3e-12                                         # the reference value itself moves every difference
    assert M.step_agreement(m3, e, 9, 20, 50e-12) == pytest.approx(6, abs=1e-6)
    m4 = m.copy()
    m4[29] += 9e-12                                        # the 20th edge after the step counts, the 21st not
    assert M.step_agreement(m4, e, 9, 20, 50e-12) == pytest.approx(18, abs=1e-6)
    assert M.step_agreement(m4, e, 9, 19, 50e-12) == pytest.approx(0, abs=1e-9)
    with pytest.raises(WaveError):
        M.step_agreement(m[:25], e, 9, 20, 50e-12)


@pytest.mark.parametrize("beta,side", [(0.02, 1), (0.004, -1)])
def test_spur_of_a_phase_modulated_carrier(beta, side):
    # 2.0 GHz with a phase modulation of beta rad at 100 MHz: each sideband beta/2 of the carrier; a tone in
    # quadrature on one side only (0.05 of the carrier) makes that sideband the larger, hypot(0.05, beta/2)
    t = np.arange(0, 110e-9, 1e-12)
    x = np.sin(2 * np.pi * 2e9 * t + beta * np.sin(2 * np.pi * 100e6 * t))
    assert M.spur_dbc(t, x, 5e-9, 105e-9, 2e9, 100e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
    y = x + 0.05 * np.cos(2 * np.pi * (2e9 + side * 100e6) * t)
    assert M.spur_dbc(t, y, 5e-9, 105e-9, 2e9, 100e6) == pytest.approx(20 * np.log10(np.hypot(0.05, beta / 2)), abs=0.2)


def test_spur_refuses_a_window_outside_the_wave_or_too_short():
    t = np.arange(0, 50e-9, 1e-12)
    x = np.sin(2 * np.pi * 2e9 * t)
    with pytest.raises(WaveError):
        M.spur_dbc(t, x, 10e-9, 110e-9, 2e9, 100e6)
    with pytest.raises(WaveError):
        M.spur_dbc(t, x, 10e-9, 30e-9, 2e9, 100e6)
