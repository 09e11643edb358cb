"""The pump bench's row figures (benches/pump_post.py): known answers, the worst in both orders, broken input.

The known case (tests/cases/pump_known/run.log) is a run.log in the deck's format, written for these tests: cp_prop's
mean current is 16 uA at pc = 0 and 76 uA at pc = 15 (a whole trim step of 60 uA, 4 uA a code), and each bit's step
is its binary 4 x pc uA scaled by 1.05 (pc 1), 0.97 (pc 2), 1.02 (pc 4) and 0.99 (pc 8), so the bit errors are
+5, -3, +2 and -1 %. Its up/dn pairs are cp_int 20.3/19.7 (+3 %), 20/20 (0) and 19.6/20.4 (-4 %) at vint 0.3, 0.6,
0.9 V, and cp_prop 15.84/16.16 (-2 %), 47.92/47.44 (+0.48 over 47.68: +1.0067 %) and 76.76/75.24 (+2 %) at
pc 0, 8, 15. Runs B and C's cp_prop lines (ip_pc0_vint0p3_*, ip_pc15_vint0p9_*) carry other currents, which the
rows must not read.
"""

import shutil
from pathlib import Path

import pytest

from sim import blocks

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/pump_known"
post = blocks.script("benches/pump_post.py")


def currents(prop, integ):
    """The post's input dict: prop {pc: (up, dn)} and integ {vint tag: (up, dn)}, in uA."""
    out = {}
    for code, (up, dn) in prop.items():
        out[f"ip_pc{code}_up_ua"], out[f"ip_pc{code}_dn_ua"] = up, dn
    for tag, (up, dn) in integ.items():
        out[f"ii_{tag}_up_ua"], out[f"ii_{tag}_dn_ua"] = up, dn
    return out


FLAT_INT = {"0p3": (20.0, 20.0), "0p6": (20.0, 20.0), "0p9": (20.0, 20.0)}


def binary_prop(scale):
    """cp_prop at 16 uA + 4 uA x pc, each bit's step scaled by scale[bit], up = dn; pc 15 the nominal 76 uA."""
    prop = {0: (16.0, 16.0), 15: (76.0, 76.0)}
    for bit in (1, 2, 4, 8):
        i = 16.0 + 4.0 * bit * scale.get(bit, 1.0)
        prop[bit] = (i, i)
    return prop


def test_known_case_gives_each_bit_error_and_the_largest():
    figs, t_worst, m_worst = post.figures(CASE)
    assert figs["trim_err_pc1_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figs["trim_err_pc2_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert figs["trim_err_pc4_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figs["trim_err_pc8_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figs["trim_err_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figs["trim_err_signed_pct"] == pytest.approx(5.0, abs=1e-6)
    assert t_worst == "trim_err_pc1_pct"


def test_known_case_gives_each_mismatch_and_the_largest():
    figs, _, m_worst = post.figures(CASE)
    assert figs["mismatch_int_0p3_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figs["mismatch_int_0p6_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figs["mismatch_int_0p9_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert figs["mismatch_prop_pc0_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert figs["mismatch_prop_pc8_pct"] == pytest.approx(0.48 / 47.68 * 100, abs=1e-6)
    assert figs["mismatch_prop_pc15_pct"] == pytest.approx(2.0, abs=1e-6)
    # the largest in size is negative: printed as its size, and with its sign apart
    assert figs["mismatch_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figs["mismatch_signed_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert m_worst == "mismatch_int_0p9_pct"


def test_binary_weights_give_no_error():
    figs, _ = post.trim(currents(binary_prop({}), FLAT_INT))
    assert figs["trim_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_doubled_pc3_group_is_caught():
    # pc3's group at twice its units: I(8) = 16 + 64, I(15) = 16 + 28 + 64 = 108 uA, a whole step of 92 uA.
    # pc 1's share is 4 / 92 = 1/23 against 1/15: 15/23 - 1 = -34.78 %; pc 8's 64/92 against 8/15: +30.43 %
    prop = binary_prop({8: 2.0})
    prop[15] = (108.0, 108.0)
    figs, worst = post.trim(currents(prop, FLAT_INT))
    assert figs["trim_err_pc1_pct"] == pytest.approx(100 * (15 / 23 - 1), abs=1e-6)
    assert figs["trim_err_pc8_pct"] == pytest.approx(100 * (120 / 92 - 1), abs=1e-6)
    assert figs["trim_err_pct"] == pytest.approx(34.78, abs=0.01)
    assert worst in ("trim_err_pc1_pct", "trim_err_pc2_pct", "trim_err_pc4_pct")
    assert figs["trim_err_pct"] > 5


def test_a_factor_2_in_one_bit_is_caught():
    # pc 2's group at half its units: its step is 4 uA, not 8, and pc 15's whole step 4 x 13 + 4 = 56 uA;
    # pc 2's share 4/56 against 2/15 is 60/112 - 1 = -46.43 %
    prop = binary_prop({2: 0.5})
    prop[15] = (72.0, 72.0)
    figs, worst = post.trim(currents(prop, FLAT_INT))
    assert figs["trim_err_pc2_pct"] == pytest.approx(100 * (60 / 112 - 1), abs=1e-6)
    assert worst == "trim_err_pc2_pct"
    assert figs["trim_err_signed_pct"] == pytest.approx(-46.43, abs=0.01)


@pytest.mark.parametrize("scale, want, worst", [
    ({1: 1.05, 8: 0.99}, 5.0, "trim_err_pc1_pct"),
    ({1: 1.01, 8: 0.94}, -6.0, "trim_err_pc8_pct"),
])
def test_the_largest_bit_error_is_picked_in_both_orders(scale, want, worst):
    figs, got = post.trim(currents(binary_prop(scale), FLAT_INT))
    assert got == worst
    assert figs["trim_err_signed_pct"] == pytest.approx(want, abs=1e-6)
    assert figs["trim_err_pct"] == pytest.approx(abs(want), abs=1e-6)


def test_the_largest_mismatch_is_picked_in_both_orders():
    prop = binary_prop({})
    prop[8] = (48.96, 47.04)         # +4 % at pc 8
    integ = dict(FLAT_INT, **{"0p3": (19.7, 20.3)})  # -3 % at vint 0.3
    figs, worst = post.mismatch(currents(prop, integ))
    assert worst == "mismatch_prop_pc8_pct"
    assert figs["mismatch_signed_pct"] == pytest.approx(4.0, abs=1e-6)
    prop[8] = (48.48, 47.52)         # +2 % at pc 8
    integ["0p3"] = (19.4, 20.6)      # -6 % at vint 0.3
    figs, worst = post.mismatch(currents(prop, integ))
    assert worst == "mismatch_int_0p3_pct"
    assert figs["mismatch_signed_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert figs["mismatch_pct"] == pytest.approx(6.0, abs=1e-6)


def test_mismatch_is_over_the_mean_not_the_sum():
    # 51 against 49: 2 over a mean of 50 is 4 %, not the 2 % over their sum
    integ = dict(FLAT_INT, **{"0p6": (51.0, 49.0)})
    figs, _ = post.mismatch(currents(binary_prop({}), integ))
    assert figs["mismatch_int_0p6_pct"] == pytest.approx(4.0, abs=1e-6)


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    shutil.copy(CASE / "run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    out = capsys.readouterr().out
    assert "\ntrim_err_pct = 5\n" in out
    assert "\nmismatch_pct = 4\n" in out
    assert "\nmismatch_signed_pct = -4\n" in out


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(post.PostError):
        post.figures(tmp_path)
    assert post.main([str(tmp_path)]) == 1


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) == 2


@pytest.mark.parametrize("garble", ["missing", "nan", "word", "twice", "negative", "zero", "empty"])
def test_a_garbled_log_fails(tmp_path, garble):
    lines = (CASE / "run.log").read_text().splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith("ip_pc4_dn_ua ="))
    if garble == "missing":
        del lines[at]
    elif garble == "nan":
        lines[at] = "ip_pc4_dn_ua = nan"
    elif garble == "word":
        lines[at] = "ip_pc4_dn_ua = 3.2x2e+01"
    elif garble == "twice":
        lines.append("ip_pc4_dn_ua = 3.3000000000e+01")
    elif garble == "negative":
        lines[at] = "ip_pc4_dn_ua = -3.2320000000e+01"
    elif garble == "zero":
        lines[at] = "ip_pc4_dn_ua = 0.000000000e+00"
    elif garble == "empty":
        lines[at] = "ip_pc4_dn_ua ="
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError):
        post.figures(tmp_path)
    assert post.main([str(tmp_path)]) == 1


def test_a_whole_step_that_is_not_positive_fails():
    prop = binary_prop({})
    prop[15] = (16.0, 16.0)
    with pytest.raises(post.PostError):
        post.trim(currents(prop, FLAT_INT))
