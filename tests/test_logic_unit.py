"""Unit tests of the logic opphase_ctrl in Icarus: its MPD decoder against the model's reading, the reset bench's
script, and the start-up sequence around a behavioural ring (tests/logic/tb_ring.sv; not the loop model, and not
a row of the specification). The sequence's cases take about 0.3 s of Icarus a simulated microsecond, some two
and a half minutes in all (2026-12-22)."""

import pathlib
import re
import subprocess

import pytest

from benches.reset import run as reset_run
from model import logic_files, mpd

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = reset_run.SOURCES                     # every file of the logic, one module a file
CASES = ROOT / "tests" / "cases" / "logic_reset"




def compile_(out, top, *sources):
    image = out / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", *logic_files.DEFINES, "-I", str(ROOT / "benches" / "reset"), "-o",
                    str(image), *map(str, sources)], check=True)
    return image


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^([a-z_]+) = (-?[0-9.]+)\s*$", text, re.M)}


# ---- the decoder ------------------------------------------------------------------------------------

def test_decoder_agrees_with_the_model_on_every_code(tmp_path):
    image = compile_(tmp_path, "tb_decode", ROOT / "tests" / "logic" / "tb_decode.sv", ROOT / "logic" / "opphase_mpd_decode.sv")
    lines = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                           timeout=60).stdout.split("\n")
    assert "end" in lines
    rows = [list(map(int, line.split())) for line in lines if re.fullmatch(r"\d+ \d+ \d \d", line)]
    assert [row[0] for row in rows] == list(range(1024))
    refused = bubbles = 0
    for code, phase, valid, bubble in rows:
        bits = [(code >> k) & 1 for k in range(10)]
        try:
            want_phase, want_bubble = mpd.decode(bits)
        except mpd.MpdError:
            assert valid == 0, f"code {code:010b}: the model refuses it, the logic reads phase {phase}"
            refused += 1
            continue
        assert (valid, phase, bubble) == (1, want_phase, int(want_bubble)), f"code {code:010b}"
        bubbles += bubble
    # 10 rotations, 100 one-bit and 450 two-bit codes about them (no two rotations are closer than 2 bits apart,
    # so some two-bit codes are shared); the rest is refused
    assert refused > 0 and bubbles > 0 and refused + bubbles + 10 == 1024


# ---- the reset bench's script ------------------------------------------------------------------------

WHOLE = "reset_unknown = 3\nreset.checks = 1277\nreset.end = 1\n"


def test_reset_parse_reads_the_count():
    assert reset_run.parse(WHOLE) == 3
    assert reset_run.parse(WHOLE.replace("= 3", "= 0")) == 0


@pytest.mark.parametrize("text", [
    "",                                                     # nothing
    WHOLE.replace("reset.end = 1\n", ""),                   # the run did not reach its end
    WHOLE.replace("reset_unknown = 3", "reset_unknown = x"),  # garbled
    WHOLE.replace("reset_unknown = 3", "reset_unknown = 46"),  # more bits than the outputs have
    WHOLE + "reset_unknown = 0\n",                          # twice
    WHOLE.replace("reset.checks = 1277", "reset.checks = 0"),  # no checks made
])
def test_reset_parse_refuses_what_is_not_whole(text):
    with pytest.raises(reset_run.ResetBenchError):
        reset_run.parse(text)


def test_reset_bench_counts_unreset_and_undriven_outputs(tmp_path):
    assert reset_run.run([CASES / "unreset.sv"], tmp_path) == 2
    assert reset_run.run(LOGIC, tmp_path) == 0


def test_reset_bench_fails_on_a_compile_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_run.main([str(CASES / "broken.sv")]) == 1
    assert "reset_unknown" not in capsys.readouterr().out


def test_reset_bench_fails_without_icarus(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset_run.main([]) == 1
    assert "reset_unknown" not in capsys.readouterr().out


# ---- the sequence around a behavioural ring ----------------------------------------------------------

@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic_ring")
    image = compile_(out, "tb_ring", ROOT / "tests" / "logic" / "tb_ring.sv", *LOGIC)

    def simulate(*plusargs):
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True,
                              timeout=120)
        return figures(done.stdout)
    return simulate


def calibrated(f, band, pc, clamped=0):
    assert f["cal_done"] == 1 and f["cal_fail_end"] == 0
    assert f["band"] == band and f["pc"] == pc
    assert f["pc_clamp"] == clamped and f["fail_tap"] == 0 and f["fail_gain"] == 0
    assert f["r_lo"] < 0 <= f["r_hi"]                       # the pair brackets 2.0 GHz
    for name in ("f_lo_mhz", "f_hi_mhz"):                   # each tap within 2% of 2.0 GHz
        assert abs(f[name] - 2000.0) < 40.0
    assert f["f_lo_mhz"] < 2000.0 <= f["f_hi_mhz"]
    assert 0 < f["lock_us"] < 15.0
    assert f["lock_end"] == 1 and f["out_en_end"] == 1023 and f["hold_end"] == 0 and f["force_end"] == 0
    assert abs(f["f_end_mhz"] - 2000.0) < 0.5


@pytest.mark.parametrize("plusargs, band, pc", [
    (("+scale=1.0",), 4, 10),            # nominal: 0.85 GHz/V, 25.5 MHz a tap, 163 tenths: 4 + pc = round(14.11)
    (("+scale=0.92",), 3, 10),           # a slow ring: one band more to search (168 tenths there: 13.69)
    (("+scale=1.1",), 5, 10),            # a fast ring (160 tenths: 14.38)
    (("+kgain=0.8",), 4, 14),            # a gain of 0.8: 130 tenths, 4 + pc = round(17.69) = 18
    (("+kgain=1.25",), 4, 7),            # a gain of 1.25: 204 tenths, 4 + pc = round(11.27) = 11
    (("+bubble_ppm=30000", "+seed=7"), 4, 10),  # a sampler wrong in 3% of the codes
])
def test_sequence_calibrates_and_locks(ring, plusargs, band, pc):
    f = ring(*plusargs, "+end_us=12")
    calibrated(f, band, pc)


def test_sequence_fails_calibration_when_no_band_reaches_2ghz(ring):
    f = ring("+scale=0.5", "+end_us=12")
    assert f["cal_fail_end"] == 1 and f["fail_us"] > 0
    assert f["out_en_end"] == 0 and f["lock_end"] == 0 and f["lock_us"] < 0
    assert f["force_end"] == 1 and f["hold_end"] == 1
    assert f["fail_tap"] == 0 and f["fail_gain"] == 0       # no pair was found: neither reason bit


# The clamp: the ring's gain and TRIM_NUM give TRIM_NUM / gain; round() outside 4..19 holds pc at 0 or 15 with
# CAL[13], and a quotient below 4 / 1.25 = 3.2 or above 19 x 1.25 = 23.75 fails the calibration with CAL[15].
# The quotient is worked here from the gain the logic read (GAIN) and the TRIM_NUM written.
@pytest.mark.parametrize("plusargs, trim, pc, clamped", [
    (("+kgain=0.62",), 2300, 15, 1),      # 2300 / 101 = 22.8: above 19, held at pc 15
    (("+trim_num=540",), 540, 0, 1),      # 540 / 162 = 3.33: below 4, held at pc 0
])
def test_trim_clamps_pc_with_a_status_bit(ring, plusargs, trim, pc, clamped):
    f = ring(*plusargs, "+end_us=14")
    quotient = trim / f["gain"]
    assert 3.2 <= quotient <= 23.75 and not 3.5 <= quotient < 19.5      # the case is the one it is meant to be
    calibrated(f, 4, pc, clamped)


@pytest.mark.parametrize("plusargs, trim", [
    (("+kgain=0.45",), 2300),             # 2300 / 73 = 31.5: the clamp at 15 would leave 19 / 31.5 of the aim
    (("+trim_num=480",), 480),            # 480 / 162 = 2.96: at 4, 4 / 2.96 of it
])
def test_trim_fails_a_gain_too_far_out_for_the_clamp(ring, plusargs, trim):
    f = ring(*plusargs, "+end_us=12")
    quotient = trim / f["gain"]
    assert quotient < 3.2 or quotient > 23.75
    assert f["cal_fail_end"] == 1 and f["fail_gain"] == 1 and f["fail_tap"] == 0 and f["pc_clamp"] == 0
    assert f["lock_us"] < 0 and f["out_en_end"] == 0


@pytest.mark.parametrize("plusargs, far", [
    (("+kgain=2.3", "+scale=0.9875"), "hi"),   # taps at -14.5 and +43.5 MHz (2.17% above)
    (("+kgain=2.2", "+scale=1.0"), "lo"),      # taps at -44.2 (2.21% below) and +11.9 MHz
])
def test_trim_fails_a_pair_with_a_tap_beyond_2_percent(ring, plusargs, far):
    f = ring(*plusargs, "+end_us=12")
    assert f["f_lo_mhz"] < 2000.0 <= f["f_hi_mhz"]
    off = {"lo": 2000.0 - f["f_lo_mhz"], "hi": f["f_hi_mhz"] - 2000.0}
    assert off[far] > 40.0 and off["hi" if far == "lo" else "lo"] < 40.0
    assert f["cal_fail_end"] == 1 and f["fail_tap"] == 1 and f["fail_gain"] == 0
    assert f["lock_us"] < 0 and f["out_en_end"] == 0


def test_loss_of_reference_holds_and_the_loop_locks_again(ring):
    f = ring("+stop_us=11", "+resume_us=11.5", "+end_us=14")
    assert 1.5 <= f["lor_periods"] <= 4.0
    assert f["hold_at_lor"] == 1 and f["out_on_at_lor"] == 1
    assert f["lor_clear"] == 1 and f["lor_end"] == 0
    assert 0 < f["lock_again_us"] < 3.0
    assert f["lock_end"] == 1 and f["out_en_end"] == 1023 and f["lol_count"] == 0


# The lock count from CTRL[14:12], a two's-complement code c: 64 x 2^c reference cycles. An open ring 1 kHz above
# 2.0 GHz holds its phase still, so that the lock flag comes one count after the preset's write.
LOCK_COUNTS = {4: 4, 7: 32, 0: 64, 1: 128, 3: 512}


def test_lock_count_follows_its_ctrl_code(ring):
    t = {c: ring("+open_mhz=0.001", "+preset=1", f"+lock_code={c}", "+end_us=6")["lock_us"] for c in LOCK_COUNTS}
    for c, n in LOCK_COUNTS.items():
        assert t[c] - t[4] == pytest.approx((n - 4) * 0.01, abs=0.021), f"code {c}"


def test_lock_holds_through_a_slow_drift_of_the_locked_phase(ring):
    # the phase moves 1 tenth a microsecond (0.64 a count) from the loop's closing: 11 tenths by 20 us, which a
    # loss of lock judged against the phase at lock (5 tenths) would have flagged
    f = ring("+drift_tpu=1.0", "+end_us=20")
    assert 0 < f["lock_us"] < 10.0
    assert f["lol_count"] == 0 and f["lock_end"] == 1


def test_loss_of_lock_on_a_fast_drift_and_no_lock_while_it_lasts(ring):
    # from 10 us the phase moves 6 tenths a microsecond (3.84 a count): beyond the 3 a count that the locked
    # state follows (LOL_TRACK), the lag grows 0.84 a count, so the loss comes within some 6 counts, and the
    # moving phase never locks again
    f = ring("+drift_tpu=6.0", "+drift_us=10", "+end_us=16")
    assert 0 < f["lock_us"] < 10.0
    assert f["lol_count"] == 1 and f["lock_end"] == 0 and f["out_en_end"] == 1023
    assert 10.0 < f["lol_at_us"] < 10.0 + 8 * 0.64          # within eight counts of the drift's start


def test_lock_holds_a_drift_between_acceptance_and_loss(ring):
    # from 10 us the phase moves 4 tenths a microsecond (2.56 a count, 0.4 MHz): more than lock accepts (under 2
    # a count) and less than the locked state follows (3 a count), so lock, once there, holds
    f = ring("+drift_tpu=4.0", "+drift_us=10", "+end_us=20")
    assert 0 < f["lock_us"] < 10.0
    assert f["lol_count"] == 0 and f["lock_end"] == 1


@pytest.mark.parametrize("tpu", [2.0, 2.5, 3.0])
def test_lock_does_not_chatter_at_a_small_steady_offset(ring, tpu):
    # a steady offset of 0.2, 0.25 and 0.3 MHz from the loop's closing on (1.28, 1.6 and 1.92 tenths a count):
    # accepted by lock, and followed in lock, so the flag rises once and stays (a reference value that followed
    # one tenth a count lost lock and locked again 7 to 21 times in 80 us at these offsets)
    f = ring(f"+drift_tpu={tpu}", "+end_us=30")
    assert 0 < f["lock_us"] < 12.0
    assert f["lol_count"] == 0 and f["lock_end"] == 1


def test_preset_closes_the_loop_at_once(ring):
    f = ring("+preset=1", "+end_us=3")
    assert f["band"] == 4 and f["pc"] == 8 and f["cal_done"] == 0
    assert 0 < f["lock_us"] < 2.0
    assert f["lock_end"] == 1 and f["force_end"] == 0 and f["hold_end"] == 0 and f["out_en_end"] == 1023


def test_reset_in_mid_run_restarts_the_sequence(ring):
    f = ring("+rst_us=6", "+end_us=16")
    calibrated(f, 4, 10)                 # lock_us counts from the second release


@pytest.mark.parametrize("offset_mhz, d", [(12.0, 8), (-17.0, 3)])
def test_capture_stores_every_dth_accumulator(ring, offset_mhz, d):
    # a ring fixed at 2.0 GHz + offset gains offset / 10 MHz tenths each reference cycle (1.2 at +12 MHz)
    f = ring(f"+open_mhz={offset_mhz}", f"+cap_d={d}", "+end_us=2")
    step = offset_mhz / 10.0
    assert f["cap_busy"] == 1 and f["cap_done"] == 1 and f["cap_d_read"] == d and f["cap_ptr_end"] == 127
    assert f["cap_mean"] == pytest.approx(d * step, abs=0.05)
    assert f["acc_rate"] == pytest.approx(100.0 * step, rel=0.01)   # tenths a microsecond


def test_loss_of_lock_on_a_phase_jump_and_lock_again(ring):
    f = ring("+kick_us=10", "+end_us=13")      # locked at about 8.5 us; the ring's phase jumps 10 tenths
    assert f["lol_count"] == 1
    assert f["lock_end"] == 1 and f["out_en_end"] == 1023


# A jump of the ring's phase against the reference (tenths of a ring period) in lock: loss of lock for a jump of
# 4 tenths (200 ps) or more. 4 to 6 are read at once as a step of 4 or more (JUMP_STEP); 7 to 10 are read as -3
# to 0 and flagged as the loop pulls the phase back (the accumulator follows the return and leaves the tracked
# value by more than 5 tenths); 2 and 3 are not flagged (the loop's own settling moves that much).
@pytest.mark.parametrize("tenths, lost, within_us", [(2, 0, 0), (3, 0, 0), (4, 1, 0.1), (5, 1, 0.1), (6, 1, 0.1),
                                                      (-4, 1, 0.1), (7, 1, 0.5), (9, 1, 0.5)])
def test_loss_of_lock_on_a_phase_jump_of_some_tenths(ring, tenths, lost, within_us):
    f = ring("+kick_us=10", f"+kick_tenths={tenths}", "+end_us=13")
    assert f["lol_count"] == lost and f["lock_end"] == 1
    if lost:
        assert 10.0 < f["lol_at_us"] <= 10.0 + within_us
