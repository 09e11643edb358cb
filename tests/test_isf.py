"""The ISF of kicks (model/isf.py) on synthetic rings of known ISF, over the cycle, and files that must fail.

The synthetic run folder is tests/cases/isf_known (its generator, generate.py, says how it is made: an ideal
ring whose kicks move its phase by a known h(tau) q, with a disturbance after each kick that the fit must skip).
Tolerances are far under a factor of 2 or a swapped sign: 1e-6 of a cycle for the phases, 1e-6 of the largest
h for h, 1e-4 relative for the means over the cycle.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import isf
from sim import blocks

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "isf_known"
gen = blocks.script(CASE / "generate.py")


@pytest.fixture(scope="module")
def case():
    return gen.run(), isf.isf(CASE / "kicks.txt", CASE / "wave.txt")


def test_generator_gives_the_stored_files(tmp_path):
    subprocess.run([sys.executable, str(CASE / "generate.py"), str(tmp_path)], check=True)
    for name in ("kicks.txt", "wave.txt"):
        assert (tmp_path / name).read_bytes() == (CASE / name).read_bytes(), name


def _deck_pulse():
    """One kick's corners as benches/jitter_ring.sp writes them into Vk's PWL: (time after the pulse's start in s,
    the share of the kick's level), read from the deck's `let pv[m+N] = tk0 ...` and `let pv[m+N] = vk` lines."""
    text = (ROOT / "benches" / "jitter_ring.sp").read_text()
    # the lines inside the deck's kick loop (indented); pv[m] is the corner at the pulse's start
    times = {int(n or 0): float(d or 0) * 1e-12
             for n, d in re.findall(r"^\s+let pv\[m(?:\+(\d))?\] = tk0(?: \+ ([0-9.]+)p)?$", text, re.M)}
    levels = {int(n): (1.0 if v == "vk" else float(v))
              for n, v in re.findall(r"^\s+let pv\[m\+(\d)\] = (vk|0)$", text, re.M)}
    return [(times[n], levels[n + 1]) for n in sorted(times)]


def test_pulse_centre_is_the_decks_charge_centroid():
    # the kick is a trapezoid of the deck's corners; its charge centroid, integrated here on a fine grid, is the
    # time after the pulse's start at which model/isf.py takes its charge as delivered (and the generator too)
    corners = _deck_pulse()
    assert len(corners) == 4 and corners[0] == (0.0, 0.0) and corners[-1][1] == 0.0
    assert all(a[0] < b[0] for a, b in zip(corners, corners[1:]))
    t = np.linspace(corners[0][0], corners[-1][0], 60001)
    i = np.interp(t, [c[0] for c in corners], [c[1] for c in corners])
    centroid = np.sum(t * i) / np.sum(i)
    # (abs=0: pytest's default absolute tolerance, 1e-12, is a third of the answer here)
    assert centroid == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert isf.PULSE_CENTRE == pytest.approx(centroid, rel=1e-6, abs=0)
    assert gen.PULSE_CENTRE == pytest.approx(centroid, rel=1e-6, abs=0)


# ---- the kicks' phases and shifts ----------------------------------------------------------------------------

def test_phases_are_the_rings(case):
    (_, _, taus, _, _), got = case
    d = np.mod(got.phase - taus + 0.5, 1.0) - 0.5
    assert np.max(np.abs(d)) < 1e-6


def test_shifts_and_h_are_the_rings(case):
    (_, charges, _, shifts, _), got = case
    assert np.allclose(got.shift, shifts, rtol=0, atol=1e-6 * np.max(np.abs(shifts)))
    h = shifts / charges
    assert np.allclose(got.h, h, rtol=0, atol=1e-6 * np.max(np.abs(h)))
    assert np.allclose(got.period, gen.PERIOD, rtol=1e-9)


def test_h_follows_the_known_function(case):
    _, got = case
    want = gen.h_true(got.phase)
    assert np.allclose(got.h, want, rtol=0, atol=1e-5 * np.max(np.abs(want)))
    # a charge into p1 on its rising edge (phase near 1/4 of the way up the sine here) advances the ring
    k = np.argmin(np.abs(got.phase - 0.25))
    assert got.h[k] > 0 and got.shift[k] > 0 and got.delay[k] < 0


def test_without_the_skip_the_disturbance_enters(case):
    _, good = case
    bad = isf.isf(CASE / "kicks.txt", CASE / "wave.txt", skip=0.5)
    assert np.max(np.abs(bad.h - good.h)) > 0.01 * np.max(np.abs(good.h))


def test_linearity_of_the_doubled_kicks(case):
    _, got = case
    phases, ratios = isf.linearity(got, gen.Q)
    assert len(phases) == len(gen.LIN_PHASES)
    assert np.allclose(ratios, 1.0, atol=1e-3)


def test_linearity_needs_other_kicks(case):
    _, got = case
    only = isf.Isf(**{k: (v[:gen.NKICK] if isinstance(v, np.ndarray) else v) for k, v in vars(got).items()})
    with pytest.raises(isf.IsfError):
        isf.linearity(only, gen.Q)


# ---- one kick's fit from crossing times ----------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.7e-12, -1.3e-12])
def test_fit_step_gives_the_step_and_the_period(delay):
    period, base = 497e-12, 17e-9
    s_k = base + 6.55 * period
    series = {}
    for j, offset in enumerate([0.0, 0.1, 0.25, 0.5, 0.6, 0.75]):
        n = np.arange(13)
        t = base + (n + offset) * period
        t = np.where(t > s_k, t + delay, t)
        series[f"s{j}"] = t
    a, got_period, got_delay, rms, npts = isf.fit_step(series, 0.0, s_k, 0.0, 1.0, 500e-12)
    assert got_period == pytest.approx(period, rel=1e-12)
    assert got_delay == pytest.approx(delay, rel=1e-9)
    assert npts == 6 * 13
    assert a["s0"] == pytest.approx(base, rel=1e-12)
    assert a["s3"] == pytest.approx(base + 0.5 * period, rel=1e-12)


def test_fit_step_needs_cycles_after_the_kick():
    t = 1e-9 + np.arange(10) * 500e-12
    with pytest.raises(isf.IsfError):
        isf.fit_step({"a": t}, 0.0, t[-2] + 1e-12, 0.0, 1.0, 500e-12)


# ---- over the cycle ------------------------------------------------------------------------------------------

C, A, B = gen.H_C, gen.H_A, gen.H_B      # the case's h: C + A sin(2 pi tau) + B cos(4 pi tau + 0.3)


def known(tau):
    return C + A * np.sin(2 * np.pi * tau) + B * np.cos(4 * np.pi * tau + 0.3)


def phases(uneven):
    """24 phases, evenly spread or moved by up to a hundredth of the cycle."""
    tau = (np.arange(24) + 0.5) / 24
    return np.mod(tau + 0.01 * np.sin(7 * tau), 1.0) if uneven else tau


@pytest.mark.parametrize("uneven", [False, True])
def test_mean_and_mean_square_of_a_known_h(uneven):
    tau = phases(uneven)
    h = known(tau)
    assert isf.mean(tau, h) == pytest.approx(C, rel=1e-3)
    assert isf.mean_square(tau, h) == pytest.approx(C ** 2 + A ** 2 / 2 + B ** 2 / 2, rel=1e-4)


def test_mean_of_a_sine_alone_is_zero():
    tau = (np.arange(24) + 0.5) / 24
    assert abs(isf.mean(tau, A * np.sin(2 * np.pi * tau))) < 1e-6 * A


@pytest.mark.parametrize("uneven", [False, True])
def test_differential_of_a_known_h(uneven):
    tau = phases(uneven)
    h = known(tau)
    hd = isf.differential(tau, h)
    grid = np.linspace(0, 1, 101)
    # the constant and the even harmonic cancel, the fundamental doubles
    assert np.allclose(hd(grid), 2 * A * np.sin(2 * np.pi * grid), rtol=0, atol=2e-3 * A)
    assert abs(isf.diff_mean(tau, h)) < 1e-4 * A
    assert isf.diff_mean_square(tau, h) == pytest.approx(2 * A ** 2, rel=1e-4)


def test_differential_sign():
    # h(tau) - h(tau + 1/2), not the other way round: at tau = 1/4 it is +2A
    tau = (np.arange(24) + 0.5) / 24
    assert isf.differential(tau, A * np.sin(2 * np.pi * tau))(0.25) == pytest.approx(2 * A, rel=1e-3)


def test_points_closer_than_the_merge_are_one_knot_at_their_means():
    x, y = isf.knots(np.array([0.5, 0.1, 0.1004, 0.3, 0.3015]), np.array([5.0, 1.0, 2.0, 3.0, 4.0]))
    # 0.1 and 0.1004 merge (4e-4 apart); 0.3 and 0.3015 (1.5e-3) stay two
    assert np.allclose(x, [0.1002, 0.3, 0.3015, 0.5]) and np.allclose(y, [1.5, 3.0, 4.0, 5.0])
    # round the cycle's end: 0.9997 and 0.0001 are 4e-4 apart
    x, y = isf.knots(np.array([0.0001, 0.4, 0.7, 0.9997]), np.array([2.0, 5.0, 6.0, 4.0]))
    assert np.allclose(x, [0.4, 0.7, 0.9999]) and np.allclose(y, [5.0, 6.0, 3.0])


def test_a_near_duplicate_point_does_not_bend_the_cycle_s_figures():
    # the known h at 24 phases and one more point 4e-4 of a cycle from one of them, read 5% of A off: its
    # mean and mean square stay those of the known h; two knots that close would throw the spline far past it
    tau = phases(False)
    h = known(tau)
    tau2 = np.append(tau, tau[9] + 4e-4)
    h2 = np.append(h, known(tau[9] + 4e-4) + 0.05 * A)
    assert isf.mean(tau2, h2) == pytest.approx(C, rel=1e-2)
    assert isf.mean_square(tau2, h2) == pytest.approx(C ** 2 + A ** 2 / 2 + B ** 2 / 2, rel=1e-2)
    grid = np.linspace(0, 1, 2001)[:-1]
    assert np.max(np.abs(isf.spline(tau2, h2)(grid) - known(grid))) < 0.05 * A


@pytest.mark.parametrize("phase, h", [([0.1, 0.2], [1.0, 2.0]), ([0.1, 0.2, 0.2], [1.0, 2.0, 3.0]),
                                      ([0.1, 0.5, 1.2], [1.0, 2.0, 3.0]), ([0.1, 0.5, 0.7], [1.0, math.nan, 3.0])])
def test_bad_points_over_the_cycle_fail(phase, h):
    with pytest.raises(isf.IsfError):
        isf.mean_square(phase, h)


# ---- files that must fail -----------------------------------------------------------------------------------

def folder_with(tmp_path, kicks=None, wave=None):
    k = (CASE / "kicks.txt").read_text() if kicks is None else kicks
    w = (CASE / "wave.txt").read_text() if wave is None else wave
    (tmp_path / "kicks.txt").write_text(k)
    (tmp_path / "wave.txt").write_text(w)
    return tmp_path / "kicks.txt", tmp_path / "wave.txt"


def test_missing_files_fail(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.isf(tmp_path / "kicks.txt", CASE / "wave.txt")
    shutil.copy(CASE / "kicks.txt", tmp_path / "kicks.txt")
    with pytest.raises(isf.IsfError):
        isf.isf(tmp_path / "kicks.txt", tmp_path / "wave.txt")


KICKS = (CASE / "kicks.txt").read_text().splitlines()
WAVE = (CASE / "wave.txt").read_text().splitlines()


@pytest.mark.parametrize("text", [
    "",                                                        # empty
    KICKS[0] + "\n",                                           # a header, no rows
    "\n".join(KICKS[1:]) + "\n",                               # no header
    "\n".join(KICKS[:3] + [KICKS[3] + " 1.0"] + KICKS[4:]),    # three columns in a row
    "\n".join(KICKS[:3] + ["1.2e-8 x"] + KICKS[4:]),           # not a number
    "\n".join([KICKS[0], KICKS[2], KICKS[1]] + KICKS[3:]),     # out of order
    "\n".join(KICKS[:3] + [KICKS[3].split()[0] + " 0"] + KICKS[4:]),   # no charge
    "\n".join(KICKS[:3] + [KICKS[3].split()[0] + " nan"] + KICKS[4:]),  # not finite
])
def test_garbled_kick_files_fail(tmp_path, text):
    k, w = folder_with(tmp_path, kicks=text)
    with pytest.raises(isf.IsfError):
        isf.isf(k, w)


def drop_column(lines, col):
    return "\n".join(" ".join(w for j, w in enumerate(line.split()) if j != col) for line in lines) + "\n"


@pytest.mark.parametrize("text", [
    "",                                                              # empty
    WAVE[0] + "\n",                                                  # a header alone
    "\n".join(WAVE[: len(WAVE) // 2]) + "\n",                        # cut short: the wave ends before the kicks do
    "\n".join([WAVE[0]] + WAVE[len(WAVE) // 2:]) + "\n",            # starts after the first kick
    drop_column(WAVE, 4),                                            # a column missing
    "\n".join([WAVE[0].replace("p6", "p7")] + WAVE[1:]) + "\n",  # another signal
    "\n".join(WAVE[:100] + [WAVE[100][:20]] + WAVE[101:]) + "\n",   # a ragged row
    "\n".join(WAVE[:100] + [WAVE[100].replace("e", "x", 1)] + WAVE[101:]) + "\n",   # not a number
    "\n".join(WAVE[:100] + [WAVE[102], WAVE[101], WAVE[100]] + WAVE[103:]) + "\n",  # time backwards
])
def test_garbled_wave_files_fail(tmp_path, text):
    k, w = folder_with(tmp_path, wave=text)
    with pytest.raises(isf.IsfError):
        isf.isf(k, w)


def test_kicks_too_close_for_the_skip_fail():
    with pytest.raises(isf.IsfError):
        isf.isf(CASE / "kicks.txt", CASE / "wave.txt", skip=5.0)


def test_summary_of_the_case():
    got = isf.summary(CASE)
    assert got["nkick_fit"] == gen.NKICK
    assert got["period_s"] == pytest.approx(gen.PERIOD, rel=1e-9)
    assert got["h_mean_rad_per_c"] == pytest.approx(C, rel=1e-3)
    assert got["h_ms_rad2_per_c2"] == pytest.approx(C ** 2 + A ** 2 / 2 + B ** 2 / 2, rel=1e-3)
    assert abs(got["hd_mean_rad_per_c"]) < 1e-4 * A
    assert got["hd_ms_rad2_per_c2"] == pytest.approx(2 * A ** 2, rel=1e-3)
    assert got["linearity_min"] == pytest.approx(1.0, abs=1e-3)
    assert got["linearity_max"] == pytest.approx(1.0, abs=1e-3)
