"""Tuning-curve figures on tables with known answers, and inputs that must fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import tuning

VINT = np.round(np.arange(0.3, 0.91, 0.1), 2)


def line(band, centre, slope):
    """Rows of a straight tuning curve: f = centre + slope * (vint - 0.6), GHz and GHz/V."""
    return [(band, v, centre + slope * (v - 0.6)) for v in VINT]


def table(centres, slopes):
    rows = []
    for band, (c, s) in enumerate(zip(centres, slopes)):
        rows += line(band, c, s)
    return np.array(rows)


# eight bands, each spanning centre +- 0.3 * slope; code 0 the fastest
CENTRES = [3.0, 2.7, 2.45, 2.25, 2.05, 1.9, 1.75, 1.6]
SLOPES = [1.0, 0.9, 0.8, 0.75, 0.7, 0.65, 0.6, 0.55]


def test_extremes_are_the_ends_of_the_fastest_and_slowest_bands():
    cv = tuning.curves(table(CENTRES, SLOPES))
    assert tuning.f_max(cv) == pytest.approx(3.0 + 0.3 * 1.0)
    assert tuning.f_min(cv) == pytest.approx(1.6 - 0.3 * 0.55)
    # the same in the other order of rows and of band codes
    rows = table(CENTRES, SLOPES)[::-1].copy()
    rows[:, 0] = 7 - rows[:, 0]
    cv = tuning.curves(rows)
    assert tuning.f_max(cv) == pytest.approx(3.3)
    assert tuning.f_min(cv) == pytest.approx(1.435)


def test_overlap_is_top_of_slower_less_bottom_of_faster_over_bottom_of_faster():
    cv = tuning.curves(table(CENTRES, SLOPES))
    ov = tuning.overlaps(cv)
    # bands 0 and 1: faster bottom 2.7, slower top 2.97 -> 10 %
    assert ov[(0, 1)] == pytest.approx(100 * (2.97 - 2.7) / 2.7)
    # bands 6 and 7: faster bottom 1.57, slower top 1.765
    assert ov[(6, 7)] == pytest.approx(100 * (1.765 - 1.57) / 1.57)


def test_least_overlap_is_picked_in_either_order_of_rows_and_of_bands():
    rows = table(CENTRES, SLOPES)
    expect = min(tuning.overlaps(tuning.curves(rows)).values())
    least, pair = tuning.least_overlap(tuning.curves(rows[::-1]))
    assert least == pytest.approx(expect)
    shuffled = rows[np.random.default_rng(1).permutation(len(rows))]
    assert tuning.least_overlap(tuning.curves(shuffled))[0] == pytest.approx(expect)
    # the codes in the other order (code 7 the fastest): the faster band is taken from the data
    flipped = rows.copy()
    flipped[:, 0] = 7 - flipped[:, 0]
    least_f, pair_f = tuning.least_overlap(tuning.curves(flipped))
    assert least_f == pytest.approx(expect)
    assert pair_f == (6 - pair[0], 7 - pair[0])


def test_a_gap_is_a_negative_overlap_and_is_the_least():
    centres = list(CENTRES)
    centres[4] = 1.5           # band 4 far below band 3: a gap
    least, pair = tuning.least_overlap(tuning.curves(table(centres, SLOPES)))
    assert pair == (3, 4)
    assert least == pytest.approx(100 * ((1.5 + 0.21) - (2.25 - 0.225)) / (2.25 - 0.225))
    assert least < 0


def test_gain_is_the_slope_in_ghz_per_volt_with_its_sign():
    cv = tuning.curves(table(CENTRES, SLOPES))
    assert tuning.gain(cv, 2, 0.6) == pytest.approx(0.8)
    assert tuning.gain(cv, 7, 0.3) == pytest.approx(0.55)
    falling = table([2.0] * 8, [-0.5] * 8)
    assert tuning.gain(tuning.curves(falling), 0, 0.6) == pytest.approx(-0.5)


def test_gain_at_a_point_is_the_central_difference():
    rows = np.array([(b, v, 2.0 + 1.0 * (v - 0.3) ** 2) for b in range(8) for v in VINT])
    cv = tuning.curves(rows)
    # f = 2 + (v - 0.3)^2: (f(0.7) - f(0.5)) / 0.2 = 0.6, the true slope at 0.6
    assert tuning.gain(cv, 0, 0.6) == pytest.approx(0.6)
    assert tuning.gain(cv, 0, 0.65) == pytest.approx((0.16 - 0.09) / 0.1)
    with pytest.raises(tuning.TuningError):
        tuning.gain(cv, 0, 1.0)


def test_crossing_picks_the_band_nearest_the_centre():
    cv = tuning.curves(table(CENTRES, SLOPES))
    band, v = tuning.crossing(cv, 2.0, 0.6)
    # band 4 (2.05 at 0.6, 0.7 GHz/V) reaches 2.0 at 0.5286; band 5 (1.9, 0.65) at 0.7538
    assert band == 4
    assert v == pytest.approx(0.6 - 0.05 / 0.7)
    assert tuning.crossing(cv, 9.0) is None


@pytest.mark.parametrize("flip", [False, True])
def test_crossing_takes_the_nearest_band_not_the_first(flip):
    # band 3 (2.15 at 0.6 V, 0.75 GHz/V) holds 2.0 GHz at 0.4 V, band 4 at 0.5286 V: band 4 is the nearer,
    # whichever of the two codes comes first
    centres = list(CENTRES)
    centres[3] = 2.15
    rows = table(centres, SLOPES)
    if flip:
        rows[:, 0] = 7 - rows[:, 0]
    band, v = tuning.crossing(tuning.curves(rows), 2.0, 0.6)
    assert band == (3 if flip else 4)
    assert v == pytest.approx(0.6 - 0.05 / 0.7, abs=1e-9)
    # with the centre at 0.35 V, band 3's crossing at 0.4 V is the nearer
    band, v = tuning.crossing(tuning.curves(rows), 2.0, 0.35)
    assert band == (4 if flip else 3)
    assert v == pytest.approx(0.4, abs=1e-9)


def test_prop_gain_is_the_slope_of_the_sweep():
    rows = np.array([(3, 0.55, dv, 2.0 + 0.25 * dv, 8.0) for dv in (-0.1, 0.0, 0.1)])
    assert tuning.prop_gain(rows) == pytest.approx(0.25)
    assert tuning.prop_gain(rows[::-1]) == pytest.approx(0.25)
    mixed = rows.copy()
    mixed[0, 0] = 4
    with pytest.raises(tuning.TuningError):
        tuning.prop_gain(mixed)


def test_a_missing_band_raises():
    rows = table(CENTRES, SLOPES)
    with pytest.raises(tuning.TuningError):
        tuning.curves(rows[rows[:, 0] != 5])
    with pytest.raises(tuning.TuningError):
        tuning.curves(rows[rows[:, 0] != 0], bands=8)


def test_a_band_of_one_point_or_a_repeated_vint_raises():
    rows = table(CENTRES, SLOPES)
    one = np.vstack([rows[rows[:, 0] != 2], rows[rows[:, 0] == 2][:1]])
    with pytest.raises(tuning.TuningError):
        tuning.curves(one)
    twice = np.vstack([rows, rows[:1]])
    with pytest.raises(tuning.TuningError):
        tuning.curves(twice)


def test_read_table_takes_the_bench_file(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("band vint_v freq_ghz\n0 0.3 2.5\n0 0.4 2.6\n")
    rows = tuning.read_table(path, ["band", "vint_v", "freq_ghz"])
    assert rows.shape == (2, 3) and rows[1, 2] == 2.6


@pytest.mark.parametrize("text", [
    "",                                             # empty
    "band vint_v freq_ghz\n",                       # no rows
    "band vint freq\n0 0.3 2.5\n",                  # wrong header
    "band vint_v freq_ghz\n0 0.3 2.5\n0 0.4\n",     # ragged
    "band vint_v freq_ghz\n0 0.3 abc\n",            # not a number
    "band vint_v freq_ghz\n0 0.3 nan\n",            # not finite
])
def test_a_garbled_table_raises(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(tuning.TuningError):
        tuning.read_table(path, ["band", "vint_v", "freq_ghz"])


def test_a_missing_table_raises(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.read_table(tmp_path / "none.txt", ["band", "vint_v", "freq_ghz"])


# ---- rising curves and mean gain ----------------------------------------------------------------

def test_mean_gain_is_the_slope_between_the_ends():
    rows = np.array([(b, v, 2.0 + 1.0 * (v - 0.3) ** 2) for b in range(8) for v in VINT])
    cv = tuning.curves(rows)
    assert tuning.mean_gain(cv, 3) == pytest.approx(0.36 / 0.6)
    falling = table([2.0] * 8, [-0.5] * 8)
    assert tuning.mean_gain(tuning.curves(falling), 0) == pytest.approx(-0.5)
    with pytest.raises(tuning.TuningError):
        tuning.mean_gain(cv, 8)


def test_a_curve_that_does_not_rise_raises():
    cv = tuning.curves(table(CENTRES, SLOPES))
    tuning.check_rising(cv)
    rows = table(CENTRES, SLOPES)
    rows[(rows[:, 0] == 6) & np.isclose(rows[:, 1], 0.5), 2] = 5.0      # one point of band 6 far above
    with pytest.raises(tuning.TuningError):
        tuning.check_rising(tuning.curves(rows))
    with pytest.raises(tuning.TuningError):
        tuning.check_rising(tuning.curves(table(CENTRES, [-s for s in SLOPES])))


# ---- the ring bench's post script on its tables -------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "ring_known"
TABLES = ("ring_table.txt", "ring_prop.txt")


def post(run, *flags):
    """(exit status, {figure: value}, stdout) of benches/ring_post.py on a run folder."""
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_post.py"), *flags, str(run)],
                          capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for line in proc.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figs[name.strip()] = float(value)
    return proc.returncode, figs, proc.stdout


def copy_case(tmp_path, case=KNOWN):
    for name in TABLES:
        shutil.copy(case / name, tmp_path / name)
    return tmp_path


def test_post_gives_the_known_figures(tmp_path):
    # tests/cases/ring_known: bands 0..7 at 0.3 and 0.9 V (1.24 .. 4.125 GHz); band 4 (1.85 .. 2.3 GHz, whose
    # line crosses 2.0 GHz at the deck's v2g = 0.5 V) also at 0.45 and 0.55 V (1.99 and 2.07 GHz); the
    # proportional sweep at 0.5 V, 2.03 GHz (the mean of those two) at vprop - vcm = 0 and 2.06 GHz at +0.1 V
    status, figs, out = post(copy_case(tmp_path))
    assert status == 0, out
    assert figs["fmin_ghz"] == pytest.approx(1.24, abs=1e-6)
    assert figs["fmax_ghz"] == pytest.approx(4.125, abs=1e-6)
    # least overlap: bands 4 and 5, (1.97 - 1.85) / 1.85 (bands 0 and 1 give 7.95 %)
    assert figs["overlap_pct"] == pytest.approx(100 * (1.97 - 1.85) / 1.85, abs=1e-3)
    assert figs["band_2g"] == 4
    # the crossing through all of band 4's points, not the deck's line through its ends (0.5 V)
    assert figs["vint_2g_v"] == pytest.approx(0.45 + 0.01 / 0.8, abs=1e-4)
    # the local gain between 0.45 and 0.55 V, not the band's mean (0.45 / 0.6 V)
    assert figs["kint_2g_mhz_v"] == pytest.approx(800, abs=0.01)
    assert figs["kint_b4_mhz_v"] == pytest.approx(450 / 0.6, abs=0.01)
    assert figs["kint_b0_mhz_v"] == pytest.approx((4.125 - 3.3) / 0.6 * 1e3, abs=0.01)
    assert figs["kprop_mhz_v"] == pytest.approx(300, abs=0.01)
    # the power at the crossing, an eighth of the way from band 4's 9.6 mW at 0.45 V to 10.0 mW at 0.55 V
    assert figs["power_mw"] == pytest.approx(9.6 + 0.4 * 0.125, abs=1e-3)
    png = tmp_path / "ring_tuning.png"
    assert png.is_file() and 0 < png.stat().st_size < 100_000


def test_post_kprop_keeps_its_sign(tmp_path):
    run = copy_case(tmp_path)
    (run / "ring_prop.txt").write_text("band vint_v dvprop_v freq_ghz\n4 0.5 0 2.03\n4 0.5 0.1 2.0\n")
    status, figs, out = post(run)
    assert status == 0, out
    assert figs["kprop_mhz_v"] == pytest.approx(-300, abs=0.01)


@pytest.mark.parametrize("name", TABLES)
def test_post_fails_on_a_missing_table(tmp_path, name):
    run = copy_case(tmp_path)
    (run / name).unlink()
    status, figs, _ = post(run)
    assert status != 0 and not figs
    assert not (run / "ring_tuning.png").exists()


@pytest.mark.parametrize("name, old, new", [
    ("ring_table.txt", "7 0.3 1.24 9.0", "7 0.3 fail fail"),          # a point the deck could not time
    ("ring_table.txt", "7 0.3 1.24 9.0\n", ""),                       # band 7 has one point
    ("ring_table.txt", "6 0.9 1.75 11.0\n", "6 0.6 1.6 10.0\n"),      # band 6 lacks its 0.9 V end
    ("ring_table.txt", "3 0.9 2.6625", "3 0.9 1.9"),                  # band 3 falls with vint
    ("ring_table.txt", "band vint_v", "band vint"),                   # wrong header
    ("ring_table.txt", "2 0.9 3.075 11.0", "2 0.9 3.075"),            # ragged row
    ("ring_table.txt", "4 0.45 1.99 9.6\n4 0.55 2.07 10.0\n", ""),    # without the band of 2.0 GHz's rows
    ("ring_table.txt", "4 0.55 2.07 10.0\n", ""),                     # one of them
    ("ring_table.txt", "4 0.45 1.99 9.6\n", ""),                      # the other
    ("ring_prop.txt", "4 0.5 0.1 2.06", "4 0.5 0.1 fail"),            # a proportional point not timed
    ("ring_prop.txt", "4 0.5 0.1 2.06", "5 0.5 0.1 2.06"),            # two bands in the sweep
    ("ring_prop.txt", "4 0.5 0.1 2.06\n", ""),                        # one point only
    ("ring_prop.txt", "4 0.5 0 2.03\n4 0.5 0.1 2.06", "5 0.5 0 1.8\n5 0.5 0.1 1.83"),   # the sweep off 2.0 GHz's band
])
def test_post_fails_on_a_garbled_or_short_table(tmp_path, name, old, new):
    run = copy_case(tmp_path)
    text = (run / name).read_text()
    assert old in text
    (run / name).write_text(text.replace(old, new))
    status, figs, _ = post(run)
    assert status != 0 and not figs


def test_post_fails_when_2g_lies_in_another_band_than_the_deck_s_points(tmp_path):
    # band 5 given points either side of 0.5 V and the sweep, while 2.0 GHz lies in band 4 alone
    run = copy_case(tmp_path)
    with open(run / "ring_table.txt", "a") as table:
        table.write("5 0.45 1.7 9.6\n5 0.55 1.8 10.0\n")
    (run / "ring_prop.txt").write_text("band vint_v dvprop_v freq_ghz\n5 0.5 0 1.75\n5 0.5 0.1 1.78\n")
    status, figs, out = post(run)
    assert status != 0 and not figs


# ---- the post without the gain windows (--bands: the deck run with gains = 0) ----------------------------------

def bands_case(tmp_path):
    """ring_known's table without the band of 2.0 GHz's two inner points, and no ring_prop.txt: what the deck
    writes with gains = 0."""
    text = (KNOWN / "ring_table.txt").read_text()
    inner = "4 0.45 1.99 9.6\n4 0.55 2.07 10.0\n"
    assert inner in text
    (tmp_path / "ring_table.txt").write_text(text.replace(inner, ""))
    return tmp_path


def test_bands_gives_the_band_rows_of_the_whole_run(tmp_path):
    (tmp_path / "whole").mkdir()
    status, whole, out = post(copy_case(tmp_path / "whole"))
    assert status == 0, out
    status, figs, out = post(bands_case(tmp_path), "--bands")
    assert status == 0, out
    assert figs["fmin_ghz"] == pytest.approx(1.24, abs=1e-6)
    assert figs["fmax_ghz"] == pytest.approx(4.125, abs=1e-6)
    assert figs["overlap_pct"] == pytest.approx(100 * (1.97 - 1.85) / 1.85, abs=1e-3)
    for name in ["fmin_ghz", "fmax_ghz", "overlap_pct"] + [f"kint_b{k}_mhz_v" for k in range(8)]:
        assert figs[name] == whole[name]
    assert not {"band_2g", "kprop_mhz_v", "power_mw"} & set(figs)
    png = tmp_path / "ring_tuning.png"
    assert png.is_file() and 0 < png.stat().st_size < 100_000


def test_bands_fails_on_a_whole_run_s_table_and_the_whole_post_on_a_bands_table(tmp_path):
    (tmp_path / "whole").mkdir()
    status, figs, _ = post(copy_case(tmp_path / "whole"), "--bands")
    assert status != 0 and not figs
    status, figs, _ = post(bands_case(tmp_path))
    assert status != 0 and not figs


@pytest.mark.parametrize("old, new", [
    ("7 0.3 1.24 9.0", "7 0.3 fail fail"),
    ("6 0.9 1.75 11.0\n", "6 0.6 1.6 10.0\n"),
    ("3 0.9 2.6625", "3 0.9 1.9"),
    ("band vint_v", "band vint"),
])
def test_bands_fails_on_a_garbled_table(tmp_path, old, new):
    run = bands_case(tmp_path)
    text = (run / "ring_table.txt").read_text()
    assert old in text
    (run / "ring_table.txt").write_text(text.replace(old, new))
    status, figs, _ = post(run, "--bands")
    assert status != 0 and not figs
