"""The MPD reading on synthetic rings of known frequency, bubbles, and records that must fail."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import mpd, waves

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mpd_2g02"
CYCLES = 32
BOUND = 0.1 / (CYCLES * 10e-9)        # one tenth of a ring period over 32 reference cycles: 312.5 kHz


def ring_codes(freq, cycles=CYCLES, t0=1.234e-9, lead=False):
    """Codes of ten samplers of a ring at freq, at cycles + 1 reference edges 10 ns apart.

    pk lags p0 by k tenths of a period (the ring's phase order), or leads it when lead is set;
    p(k+5) is the complement of pk, so sampler k's bit is pk's sign.
    """
    t = t0 + 10e-9 * np.arange(cycles + 1)
    k = np.arange(10) * (-1 if lead else 1)
    return (np.sin(2 * np.pi * (freq * t[:, None] - k[None, :] / 10)) > 0).astype(int)


def reading(codes):
    phases, _ = mpd.decode_all(codes)
    return mpd.frequency(phases)


# ---- the reading of a ring at a known frequency -------------------------------------------------

@pytest.mark.parametrize("freq", [2.02e9, 1.98e9, 2.0137e9, 1.9688e9, 2.046e9, 2.0e9])
@pytest.mark.parametrize("t0", [0.0317e-9, 1.234e-9, 7.77e-9])
def test_ring_reads_within_the_quantisation_bound(freq, t0):
    assert abs(reading(ring_codes(freq, t0=t0)) - freq) < BOUND


def test_bound_is_a_tenth_of_a_period_over_the_record():
    assert mpd.bound(32) == pytest.approx(312.5e3)
    assert mpd.bound(16) == pytest.approx(625e3)


def test_faster_ring_raises_the_code_and_slower_lowers_it():
    up, _ = mpd.decode_all(ring_codes(2.02e9))
    down, _ = mpd.decode_all(ring_codes(1.98e9))
    assert np.all(mpd.steps(up) == 2)
    assert np.all(mpd.steps(down) == -2)
    assert mpd.accumulate(up) == 64 and mpd.accumulate(down) == -64


def test_frequency_formula_on_a_known_accumulation():
    # 32 cycles, 64 tenths gained: (20*32 + 6.4) / 320 ns = 2.02 GHz exactly
    phases = [(2 * i) % 10 for i in range(33)]
    assert mpd.frequency(phases) == pytest.approx(2.02e9, rel=1e-12)
    assert mpd.frequency(phases[::-1]) == pytest.approx(1.98e9, rel=1e-12)


def test_reversed_phase_order_reads_the_mirror_frequency():
    # a ring whose phases ran the other way would read 1.98 GHz for 2.02 GHz
    assert abs(reading(ring_codes(2.02e9, lead=True)) - 1.98e9) < BOUND


def test_step_over_half_a_period_is_the_wrap():
    assert mpd.steps([0, 5]).tolist() == [5]
    assert mpd.steps([0, 6]).tolist() == [-4]
    assert mpd.steps([9, 1]).tolist() == [2]
    assert mpd.steps([1, 9]).tolist() == [-2]


# ---- decoding ------------------------------------------------------------------------------------

@pytest.mark.parametrize("code, phase", [
    ([1, 1, 1, 1, 1, 0, 0, 0, 0, 0], 4),
    ([0, 0, 0, 0, 0, 1, 1, 1, 1, 1], 9),
    ([1, 0, 0, 0, 0, 0, 1, 1, 1, 1], 0),
    ([0, 1, 1, 1, 1, 1, 0, 0, 0, 0], 5),
    ([0, 0, 0, 1, 1, 1, 1, 1, 0, 0], 7),
])
def test_valid_code_gives_the_index_of_the_one_a_zero_follows(code, phase):
    assert mpd.decode(code) == (phase, False)


def test_every_rotation_decodes_to_its_own_phase_and_no_other_code_is_valid():
    valid = set()
    for n in range(1024):
        code = [(n >> k) & 1 for k in range(10)]
        try:
            phase, bubble = mpd.decode(code)
        except mpd.MpdError:
            continue
        if not bubble:
            valid.add(phase)
            assert code[phase] == 1 and code[(phase + 1) % 10] == 0 and sum(code) == 5
    assert valid == set(range(10))


@pytest.mark.parametrize("phase", range(10))
@pytest.mark.parametrize("bit", range(10))
def test_one_wrong_bit_is_a_bubble_read_within_a_tenth(phase, bit):
    code = mpd.ROTATIONS[phase].copy()
    code[bit] ^= 1
    read, bubble = mpd.decode(code)
    assert bubble
    assert min((read - phase) % 10, (phase - read) % 10) <= 1


def test_nearest_rotation_wins_in_either_order():
    # a bubble near phase 2 and one near phase 7: each is read as its own nearest rotation
    near2 = [1, 1, 1, 0, 0, 1, 0, 0, 1, 1]       # phase 2 (ones 8, 9, 0, 1, 2) with q5 wrong
    near7 = [0, 0, 0, 1, 1, 1, 1, 1, 0, 1]       # phase 7 (ones 3 .. 7) with q9 wrong
    assert mpd.decode(near2) == (2, True)
    assert mpd.decode(near7) == (7, True)


def test_tie_goes_to_the_lower_phase():
    assert mpd.decode([1, 1, 1, 1, 1, 1, 0, 0, 0, 0]) == (4, True)     # 4 and 5 equally near
    assert mpd.decode([0, 1, 1, 1, 1, 0, 0, 0, 0, 0]) == (4, True)     # 4 and 5 equally near
    assert mpd.decode([1, 1, 1, 1, 1, 0, 0, 0, 0, 1]) == (3, True)     # 3 and 4 equally near


def test_bubbles_are_counted_and_keep_the_reading():
    codes = ring_codes(2.02e9)
    for row, bit in [(5, 3), (17, 8), (30, 0)]:
        codes[row, bit] ^= 1
    phases, bubbles = mpd.decode_all(codes)
    assert bubbles == 3
    assert abs(mpd.frequency(phases) - 2.02e9) < BOUND


def test_bubble_at_the_record_end_costs_at_most_one_more_tenth():
    for freq in (2.02e9, 1.98e9):
        for bit in range(10):
            codes = ring_codes(freq)
            codes[-1, bit] ^= 1
            assert abs(reading(codes) - freq) < 2 * BOUND


@pytest.mark.parametrize("code", [
    [0] * 10, [1] * 10, [1, 0, 1, 0, 1, 0, 1, 0, 1, 0], [1, 1, 0, 0, 1, 1, 0, 0, 1, 1],
])
def test_code_far_from_every_rotation_is_refused(code):
    with pytest.raises(mpd.MpdError):
        mpd.decode(code)


@pytest.mark.parametrize("code", [
    [1, 1, 1, 1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0], [2, 1, 1, 1, 1, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 0.5, 0, 0, 0, 0, 0], [[1, 1, 1, 1, 1], [0, 0, 0, 0, 0]],
])
def test_garbled_code_is_refused(code):
    with pytest.raises(mpd.MpdError):
        mpd.decode(code)


def test_short_or_garbled_record_is_refused():
    with pytest.raises(mpd.MpdError):
        mpd.frequency([3])
    with pytest.raises(mpd.MpdError):
        mpd.frequency([])
    with pytest.raises(mpd.MpdError):
        mpd.frequency([1, 2.5, 4])
    with pytest.raises(mpd.MpdError):
        mpd.frequency([1, 10, 3])
    with pytest.raises(mpd.MpdError):
        mpd.decode_all(ring_codes(2.02e9)[:, :9])


# ---- levels and files ------------------------------------------------------------------------------

def test_bits_take_cmos_levels_and_refuse_a_middle_one():
    assert mpd.bits([0.02, 1.18, 0.25, 0.95], 1.2).tolist() == [0, 1, 0, 1]
    with pytest.raises(mpd.MpdError):
        mpd.bits([0.02, 0.6], 1.2)
    with pytest.raises(mpd.MpdError):
        mpd.bits([0.02], 0.0)


def write_codes(path, codes, t0=5e-9, spacing=10e-9, vdd=1.2, names=None):
    names = names or [f"v(q{k})" for k in range(10)]
    lines = [" time " + " ".join(names)]
    for i, code in enumerate(codes):
        lines.append(f" {t0 + i * spacing:.12e} " + " ".join(f"{vdd * b:.6e}" for b in code))
    path.write_text("\n".join(lines) + "\n")


def test_read_codes_reads_wrdata(tmp_path):
    codes = ring_codes(1.98e9)
    write_codes(tmp_path / "c.txt", codes)
    times, read = mpd.read_codes(tmp_path / "c.txt", 1.2)
    assert read.tolist() == codes.tolist()
    assert times[1] - times[0] == pytest.approx(10e-9)


def test_read_codes_refuses_a_bad_file(tmp_path):
    codes = ring_codes(2.02e9)
    with pytest.raises(ValueError):
        mpd.read_codes(tmp_path / "none.txt", 1.2)
    swapped = [f"v(q{k})" for k in (1, 0, 2, 3, 4, 5, 6, 7, 8, 9)]
    write_codes(tmp_path / "s.txt", codes, names=swapped)
    with pytest.raises(mpd.MpdError):
        mpd.read_codes(tmp_path / "s.txt", 1.2)
    write_codes(tmp_path / "p.txt", codes, spacing=5e-9)
    with pytest.raises(mpd.MpdError):
        mpd.read_codes(tmp_path / "p.txt", 1.2)
    write_codes(tmp_path / "h.txt", codes, vdd=0.6)
    with pytest.raises(mpd.MpdError):
        mpd.read_codes(tmp_path / "h.txt", 1.2)
    (tmp_path / "g.txt").write_text(" time v(q0)\n 0 1\n 1 x\n")
    with pytest.raises(waves.WaveError):
        mpd.read_codes(tmp_path / "g.txt", 1.2)


# ---- the bench's post script on synthetic runs --------------------------------------------------

def write_p0(path, freq, t_start, t_stop, swing=0.4, vdd25=2.5):
    """p0 and p5 of a ring at freq as triangles written at their corners (linear between, exact)."""
    half = 0.5 / freq
    corners = np.arange(np.floor(t_start / half) - 1, np.ceil(t_stop / half) + 2) * half + half / 2
    sign = np.where(np.round((corners - half / 2) / half) % 2 == 0, 1.0, -1.0)
    p0 = vdd25 - swing / 2 + sign * swing / 2
    p5 = vdd25 - swing / 2 - sign * swing / 2
    lines = [" time v(p0) v(p5)"] + [f" {t:.15e} {a:.9e} {b:.9e}" for t, a, b in zip(corners, p0, p5)]
    path.write_text("\n".join(lines) + "\n")


def post(run, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD=vdd)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mpd_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def synthetic_run(run, freq, bubble=False):
    """A run folder as the deck writes it: codes at 5 ns after each reference edge, and p0/p5."""
    run.mkdir(exist_ok=True)
    t0 = 30.0123e-9                     # off the ring's tenth boundaries, as a real edge is
    # p0 - p5 rises through zero at t = 0 (mod its period), as the ring_codes sine does
    codes = ring_codes(freq, t0=t0)
    if bubble:
        codes[10, 4] ^= 1
    write_codes(run / "mpd_codes.txt", codes, t0=t0)
    write_p0(run / "mpd_p0.txt", freq, t0 - 1e-9, t0 + CYCLES * 10e-9 + 1e-9)


@pytest.mark.parametrize("freq", [2.02e9, 1.98e9])
def test_post_reads_a_synthetic_run(tmp_path, freq):
    synthetic_run(tmp_path, freq, bubble=True)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(freq / 1e6, abs=1e-3)
    assert abs(figures["mpd_freq_mhz"] - freq / 1e6) < BOUND / 1e6
    assert figures["freq_err_mhz"] == pytest.approx(abs(figures["mpd_freq_mhz"] - figures["edge_freq_mhz"]))
    assert figures["bubbles"] == 1


def test_post_reads_the_stored_case():
    code, figures = post(CASE)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(2020.0, abs=1e-3)
    assert figures["freq_err_mhz"] < BOUND / 1e6
    assert figures["bubbles"] == 0


@pytest.mark.parametrize("freq", [2.035e9, 2.005e9, 1.965e9, 2.0e9])
def test_post_refuses_a_ring_away_from_the_one_percent_offset(tmp_path, freq):
    synthetic_run(tmp_path, freq)
    code, figures = post(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("freq", [2.029e9, 2.011e9, 1.971e9])
def test_post_takes_a_ring_near_the_one_percent_offset(tmp_path, freq):
    synthetic_run(tmp_path, freq)
    code, figures = post(tmp_path)
    assert code == 0
    assert abs(figures["mpd_freq_mhz"] - freq / 1e6) < BOUND / 1e6


def test_post_fails_on_a_missing_or_short_run(tmp_path):
    assert post(tmp_path)[0] != 0
    synthetic_run(tmp_path, 2.02e9)
    lines = (tmp_path / "mpd_codes.txt").read_text().splitlines()
    (tmp_path / "mpd_codes.txt").write_text("\n".join(lines[:20]) + "\n")
    assert post(tmp_path)[0] != 0
    synthetic_run(tmp_path, 2.02e9)
    (tmp_path / "mpd_p0.txt").unlink()
    assert post(tmp_path)[0] != 0
    synthetic_run(tmp_path, 2.02e9)
    write_p0(tmp_path / "mpd_p0.txt", 2.02e9, 40e-9, 300e-9)       # does not cover the window
    assert post(tmp_path)[0] != 0
