"""The MPD reading on synthetic rings of known frequency, bubbles, and records that must fail.

The synthetic rings and run folders come from the generator of the stored case (tests/cases/mpd_2g02/generate.py).
Frequencies are compared in Hz or MHz with an absolute tolerance a thousand times under the quantisation bound.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import mpd, waves
from sim import blocks

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mpd_2g02"
CYCLES = 32
BOUND = 0.1 / (CYCLES * 10e-9)        # one tenth of a ring period over 32 reference cycles: 312.5 kHz
gen = blocks.script(CASE / "generate.py")


def ring_codes(freq, cycles=CYCLES, t0=1.234e-9, lead=False):
    """Codes of ten samplers of a ring at freq at cycles + 1 reference edges 10 ns apart from t0."""
    return gen.ring_codes(freq, cycles=cycles, t0=t0, lead=lead)


def floor_reading(freq, t0, cycles=CYCLES, t_ref=10e-9):
    """The MPD's reading of an ideal ring, worked out apart from the decoder: the whole tenths of a period the
    ring makes from the first sample to the last (each sample reads the floor of its phase), over the time."""
    tenths = math.floor(10 * freq * (t0 + cycles * t_ref)) - math.floor(10 * freq * t0)
    return tenths / (10 * cycles * t_ref)


def reading(codes):
    phases, _ = mpd.decode_all(codes)
    return mpd.frequency(phases)


# ---- the reading of a ring at a known frequency -------------------------------------------------

@pytest.mark.parametrize("freq", [2.02e9, 1.98e9, 2.0137e9, 1.9688e9, 2.046e9, 2.0e9])
@pytest.mark.parametrize("t0", [0.0317e-9, 1.234e-9, 7.77e-9])
def test_ring_reads_within_the_quantisation_bound(freq, t0):
    assert abs(reading(ring_codes(freq, t0=t0)) - freq) < BOUND


@pytest.mark.parametrize("freq, t0", [(2.0196e9, gen.T0), (2.0203e9, gen.T0), (1.9793e9, gen.T0),
                                      (1.9806e9, gen.T0), (2.0137e9, 1.234e-9)])
def test_ring_reads_the_floor_of_its_phase(freq, t0):
    # readings that are not the ring's frequency, above it and below it
    assert reading(ring_codes(freq, t0=t0)) == pytest.approx(floor_reading(freq, t0), abs=1.0)


@pytest.mark.parametrize("freq, read", [(2.0196e9, 2019.375e6), (2.0203e9, 2020.3125e6),
                                        (1.9793e9, 1979.0625e6), (1.9806e9, 1980.625e6)])
def test_floor_readings_worked_out_from_the_whole_tenths(freq, read):
    # e.g. 2019.6 MHz from 30.0123 ns: 10 f t goes from 606.128 to 7068.848, 6462 whole tenths in 320 ns
    assert floor_reading(freq, gen.T0) == pytest.approx(read, abs=1.0)
    assert reading(ring_codes(freq, t0=gen.T0)) == pytest.approx(read, abs=1.0)


def test_bound_is_a_tenth_of_a_period_over_the_record():
    assert mpd.bound(32) == pytest.approx(312.5e3, abs=1e-6)
    assert mpd.bound(16) == pytest.approx(625e3, abs=1e-6)


def test_faster_ring_raises_the_code_and_slower_lowers_it():
    up, _ = mpd.decode_all(ring_codes(2.02e9))
    down, _ = mpd.decode_all(ring_codes(1.98e9))
    assert np.all(mpd.steps(up) == 2)
    assert np.all(mpd.steps(down) == -2)
    assert mpd.accumulate(up) == 64 and mpd.accumulate(down) == -64


def test_frequency_formula_on_a_known_accumulation():
    # 32 cycles, 64 tenths gained: (20*32 + 6.4) / 320 ns = 2.02 GHz exactly
    phases = [(2 * i) % 10 for i in range(33)]
    assert mpd.frequency(phases) == pytest.approx(2.02e9, abs=1e-3)
    assert mpd.frequency(phases[::-1]) == pytest.approx(1.98e9, abs=1e-3)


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
    gen.write_codes(path, codes, t0=t0, spacing=spacing, vdd=vdd, names=names)


def test_read_codes_reads_wrdata(tmp_path):
    codes = ring_codes(1.98e9)
    write_codes(tmp_path / "c.txt", codes)
    times, read = mpd.read_codes(tmp_path / "c.txt", 1.2)
    assert read.tolist() == codes.tolist()
    assert times[1] - times[0] == pytest.approx(10e-9, abs=1e-15)


def test_read_codes_refuses_a_bad_file(tmp_path):
    codes = ring_codes(2.02e9)
    with pytest.raises(waves.WaveError, match=r"none\.txt: no such waveform file"):
        mpd.read_codes(tmp_path / "none.txt", 1.2)
    swapped = [f"v(q{k})" for k in (1, 0, 2, 3, 4, 5, 6, 7, 8, 9)]
    write_codes(tmp_path / "s.txt", codes, names=swapped)
    with pytest.raises(mpd.MpdError):
        mpd.read_codes(tmp_path / "s.txt", 1.2)
    (tmp_path / "m.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in
                                              (tmp_path / "s.txt").read_text().splitlines()) + "\n")
    with pytest.raises(mpd.MpdError):                    # q9's column missing
        mpd.read_codes(tmp_path / "m.txt", 1.2)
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

def post(run, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD=vdd)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mpd_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures


# rings whose reading is off their frequency by a known amount, the reading above (+) and below (-) it (MHz)
KNOWN_ERRORS = [(2.0196e9, 0.225), (2.0203e9, 0.0125), (1.9793e9, 0.2375), (1.9806e9, 0.025)]


@pytest.mark.parametrize("freq, err", KNOWN_ERRORS)
def test_post_reads_a_synthetic_run(tmp_path, freq, err):
    gen.write_run(tmp_path, freq, bubble_at=(10, 4))
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(freq / 1e6, abs=1e-6)
    assert figures["mpd_freq_mhz"] == pytest.approx(floor_reading(freq, gen.T0) / 1e6, abs=1e-6)
    assert figures["freq_err_mhz"] == pytest.approx(err, abs=1e-6)
    assert figures["bubbles"] == 1


def test_post_reads_the_stored_case():
    # 2.02 GHz exactly: two tenths a cycle, so the reading is exact
    code, figures = post(CASE)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(2020.0, abs=1e-6)
    assert figures["mpd_freq_mhz"] == pytest.approx(2020.0, abs=1e-6)
    assert figures["freq_err_mhz"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bubbles"] == 0


def test_the_generator_gives_the_stored_case(tmp_path):
    gen.write_run(tmp_path)
    for name in ("mpd_codes.txt", "mpd_p0.txt"):
        assert (tmp_path / name).read_bytes() == (CASE / name).read_bytes(), name


def test_post_times_p0_over_the_codes_window_alone(tmp_path):
    # the ring at 2.4 GHz for 5 ns either side of the window: those edges are not the reading's
    gen.write_run(tmp_path, 2.0196e9, outside=2.4e9, margin=5e-9)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(2019.6, abs=1e-6)
    assert figures["freq_err_mhz"] == pytest.approx(0.225, abs=1e-6)


@pytest.mark.parametrize("freq", [2.0211e9, 2.0189e9, 1.9811e9, 1.9789e9, 2.035e9, 2.005e9, 1.965e9, 2.0e9])
def test_post_refuses_a_ring_more_than_1_mhz_off_the_one_percent_offset(tmp_path, freq):
    gen.write_run(tmp_path, freq)
    code, figures = post(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("freq", [2.0209e9, 2.0191e9, 1.9809e9, 1.9791e9])
def test_post_takes_a_ring_within_1_mhz_of_the_one_percent_offset(tmp_path, freq):
    gen.write_run(tmp_path, freq)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["edge_freq_mhz"] == pytest.approx(freq / 1e6, abs=1e-6)
    assert figures["mpd_freq_mhz"] == pytest.approx(floor_reading(freq, gen.T0) / 1e6, abs=1e-6)


def test_post_fails_on_a_missing_or_short_run(tmp_path):
    assert post(tmp_path)[0] != 0
    gen.write_run(tmp_path)
    lines = (tmp_path / "mpd_codes.txt").read_text().splitlines()
    (tmp_path / "mpd_codes.txt").write_text("\n".join(lines[:20]) + "\n")
    assert post(tmp_path)[0] != 0
    gen.write_run(tmp_path)
    (tmp_path / "mpd_p0.txt").unlink()
    assert post(tmp_path)[0] != 0
    gen.write_run(tmp_path)
    gen.write_p0(tmp_path / "mpd_p0.txt", 2.02e9, 40e-9, 300e-9)       # does not cover the window
    assert post(tmp_path)[0] != 0
    gen.write_run(tmp_path)
    (tmp_path / "mpd_p0.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in
                                                  (tmp_path / "mpd_p0.txt").read_text().splitlines()) + "\n")
    assert post(tmp_path)[0] != 0                                      # p5's column missing
