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
