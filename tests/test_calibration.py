"""model/calibration.py against the logic itself and against answers worked by hand.

1. The RTL: tests/logic/tb_trim.sv puts opphase_ctrl into the state of each decision (the trim's S_DIV, a band
   count's end in S_BCNT, a trim reading's trust) with the inputs of a case and prints what the logic decided; every
   case is also decided by model/calibration.py, and the two must agree. The cases lie on both sides of every
   boundary of the decisions: the clamps at 3.5 and 19.5, the far-out gains at 3.2 and 23.75, a reading 256 tenths
   out, a half-period step, a gain of 0, a count of 127 and 128, a tie of the nearer band, the start tap's
   clamps and its arithmetic shift of a negative difference, a reading 300 tenths from its count.
2. Known answers, worked by hand from the logic's page ("The logic: opphase_ctrl", The sequence), not from the
   module's formulas, at TRIM_NUM's reset value 2300 (the RTL's, which the first case reads from its files):
   2300 / 96 = 23.96 and 2300 / 719 = 3.199 fail the calibration; 2300 / 163 = 14.11 gives pc 10.
3. The whole calibration around tests/logic/tb_ring.sv's behavioural ring (its f(band, vint) and taps): the bands
   and pcs that the RTL chose for those rings in tests/test_logic_unit.py's sequence cases.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.reset import run as reset_run  # noqa: E402
from model import calibration as cal, logic_files  # noqa: E402

LOGIC = reset_run.SOURCES                     # every file of the logic, one module a file
S_CLOSE, S_FAIL, S_BSET, S_PRED = 6, 10, 1, 12

# (trim_num, gain, r_lo, r_hi, h_lo, h_hi)
TRIM_CASES = [
    (1958, 163, -80, 83, 0, 0),        # the nominal gain: 12.01, pc 8
    (1958, 82, -40, 42, 0, 0),         # 23.88 > 23.75: far out
    (1958, 83, -40, 43, 0, 0),         # 23.59: held at pc 15 (q 20)
    (1958, 100, -50, 50, 0, 0),        # 19.58: q 20, held at 15
    (1958, 101, -50, 51, 0, 0),        # 19.39: q 19, pc 15 without the clamp
    (1958, 156, -70, 86, 0, 0),        # 12.55: pc 9
    (1958, 157, -70, 87, 0, 0),        # 12.47: pc 8
    (1958, 559, -250, 250, 0, 0),      # 3.503: q 4, pc 0 without the clamp
    (1958, 560, -250, 250, 0, 0),      # 3.496: q 3, held at 0
    (1958, 611, -250, 250, 0, 0),      # 3.205: held at 0
    (1958, 612, -250, 250, 0, 0),      # 3.199 < 3.2: far out
    (1958, 0, 0, 0, 0, 0),             # no gain
    (1958, -5, 10, 5, 0, 0),           # a negative gain
    (1958, -5, -300, 5, 0, 0),         # a negative gain with a far tap: the gain's reason
    (1958, 163, -256, 83, 0, 0),       # a reading at the 2% limit
    (1958, 163, -257, 83, 0, 0),       # one tenth beyond it
    (1958, 163, -80, 256, 0, 0),
    (1958, 163, -80, 257, 0, 0),
    (1958, 163, -80, 83, 1, 0),        # a step of +5 in the lower reading
    (1958, 163, -80, 83, 0, 1),        # and in the upper
    (540, 162, -80, 82, 0, 0),         # 3.33: held at 0
    (480, 162, -80, 82, 0, 0),         # 2.96: far out
    (2300, 163, -80, 83, 0, 0),        # the reset value at the nominal gain: 14.11, pc 10
    (2300, 96, -48, 48, 0, 0),         # 23.96 > 23.75: far out
    (2300, 97, -48, 49, 0, 0),         # 23.71: held at pc 15
    (2300, 718, -250, 250, 0, 0),      # 3.203: held at 0
    (2300, 719, -250, 250, 0, 0),      # 3.199 < 3.2: far out
]
# (band, count, c_prev, have_prev)
BAND_CASES = [
    (4, 127, 120, 1), (4, 128, 120, 1),             # the count at 2.0 GHz: 127 goes on, 128 stops
    (3, 136, 120, 1), (3, 137, 120, 1), (3, 135, 120, 1),   # 8 and 8 (a tie: the faster), 8 < 9, 8 > 7
    (7, 140, 0, 0),                                  # the first band counted, above: no band before it
    (0, 100, 90, 1), (0, 127, 126, 1), (0, 130, 126, 1),    # band 0, below and above
    (5, 100, 90, 1),
    (3, 150, 127, 1), (3, 141, 126, 1), (3, 128, 100, 1),   # start taps 7 + floor((5 d + 4) / 8): d 1, 2, 28
    (3, 160, 100, 1), (3, 131, 127, 1), (3, 170, 127, 1),
    (2, 128, 120, 0), (2, 155, 127, 1), (2, 200, 30, 1),
]
# (win_r, win_c)
READ_CASES = [(100, 129), (400, 129), (401, 129), (-200, 129), (-201, 129), (-500, 129), (-500, 127), (-10, 128),
              (0, 128), (700, 128), (-700, 128), (350, 128), (-350, 128), (0, 100), (0, 131)]


def rtl_decisions(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH: the RTL's decisions can't be run")
    lines = [f"t {' '.join(map(str, c))}" for c in TRIM_CASES] + [f"b {' '.join(map(str, c))}" for c in BAND_CASES]
    lines += [f"r {' '.join(map(str, c))}" for c in READ_CASES]
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    image = tmp_path / "tb_trim.vvp"
    subprocess.run(["iverilog", "-g2012", *logic_files.DEFINES, "-o", str(image),
                    str(ROOT / "tests" / "logic" / "tb_trim.sv"), *map(str, LOGIC)], check=True)
    out = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True, text=True, check=True,
                         timeout=120).stdout.splitlines()
    assert "end" in out
    rows = [line.split() for line in out if line.split()[:1] in (["trim"], ["band"], ["read"])]
    assert len(rows) == len(lines)
    return rows


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return rtl_decisions(tmp_path_factory.mktemp("tb_trim"))


def test_the_trim_decides_as_the_rtl_on_both_sides_of_every_boundary(rtl):
    for case, row in zip(TRIM_CASES, rtl[:len(TRIM_CASES)]):
        assert row[0] == "trim"
        state, pc, clamp, fail_gain, fail_tap = map(int, row[1:])
        t = cal.trim(case[1], case[2], case[3], bool(case[4]), bool(case[5]), trim_num=case[0])
        assert t.cal_fail == (state == S_FAIL), case
        assert state in (S_CLOSE, S_FAIL), case
        assert (t.reason == "gain") == bool(fail_gain) and (t.reason == "tap") == bool(fail_tap), case
        if not t.cal_fail:
            assert (t.pc, t.clamped) == (pc, bool(clamp)), case


def test_the_band_step_and_start_tap_decide_as_the_rtl(rtl):
    rows = rtl[len(TRIM_CASES):len(TRIM_CASES) + len(BAND_CASES)]
    for case, row in zip(BAND_CASES, rows):
        assert row[0] == "band"
        state, band, c_sel, k0 = map(int, row[1:])
        what, chosen, c = cal.band_step(case[0], case[1], case[2], bool(case[3]))
        if what == "stop":
            assert (state, band, c_sel) == (S_PRED, chosen, c), case
            assert k0 == cal.start_tap(c), case
        else:
            assert (state, band) == (S_BSET, chosen), case


def test_a_readings_trust_and_sign_are_the_rtls(rtl):
    for case, row in zip(READ_CASES, rtl[len(TRIM_CASES) + len(BAND_CASES):]):
        assert row[0] == "read"
        assert cal.trusted(*case) == (bool(int(row[1])), bool(int(row[2]))), case


# ---- known answers (the logic's page) ---------------------------------------------------------------------

def test_the_reset_trim_num_is_the_rtls():
    for name in ("opphase_ctrl.sv", "opphase_regs.sv"):
        text = (ROOT / "logic" / name).read_text()
        assert re.search(r"TRIM_NUM_RESET\s*=\s*16'd(\d+)", text).group(1) == str(cal.TRIM_NUM), name


def test_the_nominal_gain_gives_pc_10():
    t = cal.trim(163)                    # 10 x 64 x 10 ns x 25.5 MHz = 163.2, read as 163: 2300 / 163 = 14.11
    assert (t.pc, t.clamped, t.cal_fail) == (10, False, False)


@pytest.mark.parametrize("gain", [81, 96, 719, 760])   # 2300 / 96 = 23.96 > 23.75; 2300 / 719 = 3.199 < 3.2
def test_gains_too_far_out_for_the_clamp_fail_the_calibration(gain):
    t = cal.trim(gain)
    assert t.cal_fail and t.reason == "gain" and t.pc is None


@pytest.mark.parametrize("gain, pc, clamped", [(97, 15, True), (101, 15, True), (163 * 2, 3, False), (680, 0, True),
                                               (718, 0, True)])
def test_a_gain_inside_the_clamps_range_is_held(gain, pc, clamped):
    # 2300 / 97 = 23.71 and 2300 / 101 = 22.77 (held at 15); 2300 / 326 = 7.06 (pc 3); 2300 / 680 = 3.38 and
    # 2300 / 718 = 3.203 (held at 0)
    t = cal.trim(gain)
    assert (t.pc, t.clamped, t.cal_fail) == (pc, clamped, False)


def test_the_counts_and_readings_of_known_rings():
    assert cal.count(2.0e9) == 128 and cal.count(2.0e9 + 15.625e6) == 129 and cal.count(2.0e9 - 15.625e6) == 127
    assert cal.count_exact(1.0e9) == pytest.approx(64.0)
    # 25.5 MHz above 2.0 GHz moves the codes 2.55 tenths a reference cycle: 163.2 tenths over 64 cycles
    r, h5 = cal.reading(2.0255e9)
    assert r == 163 and not h5
    r, h5 = cal.reading(2.0e9 - 25.5e6)
    assert r == -163 and not h5
    # 2.2% below (4.4 tenths a cycle): steps of -4 and -5, the -5 read as +5 (the logic's page: it reads small)
    r, h5 = cal.reading(2.0e9 * (1 - 0.022))
    assert h5 and abs(r) < 64
    assert cal.tap_voltage(7, 1.2) == pytest.approx(0.585) and cal.tap_voltage(0, 1.26) == pytest.approx(0.39375)


@pytest.mark.parametrize("counts, band, c", [
    ({7: 80, 6: 90, 5: 100, 4: 126, 3: 141}, 4, 126),     # 2 below against 13 above: the slower
    ({7: 80, 6: 90, 5: 100, 4: 120, 3: 135}, 3, 135),     # 8 below against 7 above: the faster
    ({7: 130}, 7, 130),                                    # band 7 already at or above
    ({b: 100 + b for b in range(8)}, 0, 100),             # none reaches 128: band 0
])
def test_the_band_search_chooses_the_nearer_band(counts, band, c):
    assert cal.choose_band(counts) == (band, c)


@pytest.mark.parametrize("bad", [0.0, -2e9, math.nan, math.inf])
def test_a_frequency_that_is_not_positive_and_finite_is_refused(bad):
    with pytest.raises(cal.CalibrationError):
        cal.count(bad)
    with pytest.raises(cal.CalibrationError):
        cal.reading(bad)


def test_a_band_the_search_reaches_without_a_count_is_refused():
    with pytest.raises(cal.CalibrationError):
        cal.choose_band({7: 80, 6: 90})


# ---- the whole calibration around tb_ring's behavioural ring ------------------------------------------------

def tb_ring(scale=1.0, kgain=1.0):
    """tests/logic/tb_ring.sv's ring and taps (its header): f = scale 2.04 GHz 1.12^(4 - band) (1 + kgain 0.4167/V
    (vint - 0.6 V))."""
    def f(band, k):
        v = 1.2 * (0.3125 + 0.025 * k)
        return scale * 2.04e9 * 1.12 ** (4 - band) * (1 + kgain * 0.4167 * (v - 0.6))
    return f


@pytest.mark.parametrize("scale, kgain, trim_num, band, pc, clamped, reason", [
    (1.0, 1.0, 2300, 4, 10, False, None),
    (0.92, 1.0, 2300, 3, 10, False, None),
    (1.1, 1.0, 2300, 5, 10, False, None),
    (1.0, 0.8, 2300, 4, 14, False, None),
    (1.0, 1.25, 2300, 4, 7, False, None),
    (1.0, 0.62, 2300, 4, 15, True, None),
    (1.0, 1.0, 540, 4, 0, True, None),
    (1.0, 0.45, 2300, 4, None, False, "gain"),
    (1.0, 1.0, 480, 4, None, False, "gain"),
    (0.9875, 2.3, 2300, 4, None, False, "tap"),
    (1.0, 2.2, 2300, 4, None, False, "tap"),
    (0.5, 1.0, 2300, 0, None, False, "walk"),
])
def test_the_calibration_of_tb_rings_rings_is_the_rtls(scale, kgain, trim_num, band, pc, clamped, reason):
    # the bands and pcs that the RTL chose around these rings (tests/test_logic_unit.py's sequence cases)
    f = tb_ring(scale, kgain)
    r = cal.calibrate({b: f(b, cal.MID_TAP) for b in range(8)}, f, trim_num)
    assert r.band == band
    assert r.pc == pc and r.trim.clamped == clamped and r.trim.reason == reason
    assert r.cal_fail == (reason is not None)
    if reason is None:
        f_lo, f_hi = f(band, r.k_lo), f(band, r.k_lo + 1)
        assert f_lo < 2.0e9 <= f_hi                          # the pair brackets 2.0 GHz
        assert r.close_tap == (r.k_lo if 2.0e9 - f_lo <= f_hi - 2.0e9 else r.k_lo + 1)
