"""benches/pump.sp's control on a stand-in DUT (tests/cases/pump_mock): the timeline, the cycle charges, the currents
and offsets, the hold's picks, the power and the steering timing, and the rows' figures from the deck's output.

The stand-in's pumps are currents that are known functions of the run's vint0 and of the code's bits, gated by a
pfd whose up and dn are linear in ref and fb (see its README), so a pulse of fb's delay d carries I d exactly and the
overlap term (while both inputs are high, 5 ns less fb's delay when fb lags) carries I_ov (5 ns - max(d, 0)). From
that, independently of the deck's arithmetic: cp_int's up current read from the +1 and +2 ns pulses is I_up - I_ov
(the overlap shrinks by the extra nanosecond), its dn current from the -1 and -2 ns pulses is I_dn, and the static
offset is -5 ns I_ov over the slope (I_up - I_ov + I_dn) / 2 of the +-0.1 ns pulses; cp_prop likewise with its own
currents. Two stand-ins pick their worst (the hold's leakage, vprop's excursion, the steering skew and delay) in
opposite runs and signs.
"""

import re

import pytest

from sim import blocks

ROOT = blocks.ROOT
DECK = ROOT / "benches" / "pump.sp"
MOCK = ROOT / "tests" / "cases" / "pump_mock" / "dut.sp"
POST = blocks.script("benches/pump_post.py")
VINTS = {"0p3": 0.3, "0p6": 0.6, "0p9": 0.9}
RUN = {"0p6": "a", "0p3": "b", "0p9": "c"}
C_INT = 69.6e-12


def mock_deck(path, mock_text, deck_text=None):
    text = DECK.read_text() if deck_text is None else deck_text
    a = text.index("*------------------------------------------------------------ DUT")
    b = text.index("*------------------------------------------------------------ measures")
    path.write_text(text[:a] + "*------------------------------------------------------------ DUT (the stand-in)\n"
                    + mock_text + text[b:])
    return path


def set_params(text, **values):
    """The stand-in's text with some of its .param m_* values set again."""
    for name, value in values.items():
        text, n = re.subn(rf"(\bm_{name}=)\S+", rf"\g<1>{value}", text, count=1)
        assert n == 1, name
    return text


def run_mock(tmp, mock_text, deck_text=None):
    init = tmp / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    header, cells = tmp / "header.spice", tmp / "cells.spice"
    header.write_text(".param vdd=1.2 vdd25=2.5\n")
    cells.write_text("* no cells\n")
    deck = mock_deck(tmp / "pump_mock.sp", mock_text, deck_text)
    mp = pytest.MonkeyPatch()
    mp.setenv("SPICE_USERINIT_DIR", str(init))
    try:
        figs, out, _ = blocks.run_bench(deck, tmp / "run", header, cells, POST.needed())
    finally:
        mp.undo()
    return figs, out, tmp / "run"


# the stand-in's defaults (tests/cases/pump_mock/dut.sp), and the other picks' set
DEFAULT = dict(iu0=20e-6, iu1=10e-6, id0=19e-6, id1=-10e-6, iov0=0.2e-6, iov1=0.2e-6, lk0=2e-9, lk1=-20e-9,
               ip0=16e-6, ipu=4e-6, w=(1.05, 1.94, 4.08, 7.92), dnf=0.99, ipov=0.5e-6, ih0=1e-6, ih1=2e-6, rp=1e3,
               isi=80e-6, isp=75e-6, tgpi=50e-12, tgpd=54e-12, tgni=45e-12, tgnd=57e-12)
OTHER = dict(lk0=-2e-9, ih1=-3e-6, tgpd=63e-12, tgnd=52e-12)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    text = MOCK.read_text()
    first = run_mock(tmp_path_factory.mktemp("pump_a"), text)
    other = set_params(text, lk0="-2n", ih1="-3u", tgpd="63p", tgnd="52p")
    second = run_mock(tmp_path_factory.mktemp("pump_b"), other)
    return {"default": (first, DEFAULT), "other": (second, dict(DEFAULT, **OTHER))}


def int_currents(p, v):
    """cp_int's stand-in at vint v: (up, dn, overlap) in A."""
    return p["iu0"] + p["iu1"] * (v - 0.6), p["id0"] + p["id1"] * (v - 0.6), p["iov0"] + p["iov1"] * (v - 0.6)


def prop_up(p, code):
    """cp_prop's stand-in's up current (A) at a code, from its bits' weights."""
    return p["ip0"] + p["ipu"] * sum(w for k, w in enumerate(p["w"]) if code >> k & 1)


def test_cp_int_currents_and_offsets_at_each_vint(runs):
    (figs, _, _), p = runs["default"]
    for tag, v in VINTS.items():
        up, dn, ov = int_currents(p, v)
        assert figs[f"ii_{tag}_up_ua"] == pytest.approx((up - ov) * 1e6, rel=1e-4)
        assert figs[f"ii_{tag}_dn_ua"] == pytest.approx(dn * 1e6, rel=1e-4)
        slope = (up - ov + dn) / 2
        assert figs[f"offset_{tag}_ps"] == pytest.approx(-5e-9 * ov / slope * 1e12, rel=1e-3)
        assert figs[f"vstart_{RUN[tag]}"] == pytest.approx(v, abs=1e-9)
    assert figs["iint_ua"] == pytest.approx(figs["iint_0p6_ua"], rel=1e-6)
    assert figs["offset_ps"] == pytest.approx(figs["offset_0p6_ps"], rel=1e-5)


def test_cp_prop_currents_at_each_code(runs):
    (figs, _, _), p = runs["default"]
    for code in (0, 1, 2, 4, 8, 15):
        up = prop_up(p, code)
        assert figs[f"ip_pc{code}_up_ua"] == pytest.approx((up - p["ipov"]) * 1e6, rel=1e-4), code
        assert figs[f"ip_pc{code}_dn_ua"] == pytest.approx(p["dnf"] * up * 1e6, rel=1e-4), code
    # runs B and C: cp_prop at pc 0 (vint 0.3 V) and pc 15 (0.9 V)
    assert figs["ip_pc0_vint0p3_up_ua"] == pytest.approx((prop_up(p, 0) - p["ipov"]) * 1e6, rel=1e-4)
    assert figs["ip_pc15_vint0p9_dn_ua"] == pytest.approx(p["dnf"] * prop_up(p, 15) * 1e6, rel=1e-4)
    for tag, code in (("0p6", 8), ("0p3", 0), ("0p9", 15)):
        up = prop_up(p, code)
        slope = (up - p["ipov"] + p["dnf"] * up) / 2
        assert figs[f"prop_offset_{tag}_ps"] == pytest.approx(-5e-9 * p["ipov"] / slope * 1e12, rel=1e-3), tag


def test_the_rows_from_the_deck_output(runs):
    (_, _, folder), p = runs["default"]
    figs, t_worst, m_worst = POST.figures(folder)
    # each bit's share of the whole step from its weight alone: w(pc) / w(15) against pc / 15
    full = sum(p["w"])
    for k, w in enumerate(p["w"]):
        pc = 1 << k
        assert figs[f"trim_err_pc{pc}_pct"] == pytest.approx(100 * (w / full / (pc / 15) - 1), abs=1e-3)
    assert t_worst == "trim_err_pc1_pct"
    up, dn, ov = int_currents(p, 0.9)
    assert figs["mismatch_int_0p9_pct"] == pytest.approx(200 * (up - ov - dn) / (up - ov + dn), abs=1e-3)
    assert m_worst == "mismatch_int_0p9_pct"


@pytest.mark.parametrize("case", ["default", "other"])
def test_the_hold_picks_the_largest_in_both_orders(runs, case):
    (figs, _, _), p = runs[case]
    leak = {tag: p["lk0"] + p["lk1"] * (v - 0.6) for tag, v in VINTS.items()}
    worst = max(leak.values(), key=abs)
    assert figs["ii_hold_na"] == pytest.approx(worst * 1e9, rel=1e-3)
    assert figs["hold_leak_mv_us"] == pytest.approx(worst / C_INT * 1e-3, rel=1e-3)
    for tag, v in VINTS.items():
        assert figs[f"leak_{tag}"] == pytest.approx(leak[tag] / C_INT * 1e-3, rel=0.02), tag
    vprop = max(abs(p["ih0"] + p["ih1"] * (v - 0.6)) * p["rp"] for v in VINTS.values())
    assert figs["hold_vprop_mv"] == pytest.approx(vprop * 1e3, rel=1e-3)
    if case == "default":
        assert figs["ii_hold_na"] > 0 and abs(worst - leak["0p3"]) < 1e-15
    else:
        assert figs["ii_hold_na"] < 0 and abs(worst - leak["0p9"]) < 1e-15


@pytest.mark.parametrize("case", ["default", "other"])
def test_power_and_steering(runs, case):
    (figs, _, _), p = runs[case]
    assert figs["p_cpi_uw"] == pytest.approx(1.2 * p["isi"] * 1e6, rel=1e-4)
    assert figs["p_cpp_uw"] == pytest.approx(1.2 * p["isp"] * 1e6, rel=1e-4)
    skew = max(abs(p["tgpd"] - p["tgpi"]), abs(p["tgnd"] - p["tgni"]))
    drive = max(p["tgpi"], p["tgpd"], p["tgni"], p["tgnd"])
    assert figs["prop_steer_skew_ps"] == pytest.approx(skew * 1e12, abs=0.05)
    assert figs["prop_drive_ps"] == pytest.approx(drive * 1e12, abs=0.05)


def test_a_missing_meter_fails(tmp_path):
    text = MOCK.read_text().replace("Vmp vprop_cp vprop 0\n", "Rmp vprop_cp vprop 1\n")
    with pytest.raises(blocks.BlockError):
        run_mock(tmp_path, text)


def test_a_transient_short_of_its_end_fails(tmp_path):
    # the deck's runs stop at 30 ns in place of their ends: the deck must refuse them, not sum what it has
    text = DECK.read_text().replace("  tran 1p $&tend 0 2n\n", "  tran 1p 30n 0 2n\n")
    assert text != DECK.read_text()
    with pytest.raises(blocks.BlockError, match="exited 1"):
        run_mock(tmp_path, MOCK.read_text(), text)
    assert "transient stopped at" in (tmp_path / "run" / "run.log").read_text()
