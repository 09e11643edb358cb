"""benches/jitter_ring.sp's control on a stand-in DUT (tests/cases/jitter_ring_mock): the search, the gains'
arithmetic, the step bound, the kicks' placement and charge, and the files model/isf.py reads.

The deck runs whole (ngspice, openvaf for its step bound) with its DUT and loads replaced by ten behavioural stages
whose speed follows vint + 0.3 (vprop - vcm) + 0.5 (the ring's vrefsw less the bias block's), and an ictl that is
65 uA/0.6 V times vint. Known answers: the stages' currents scale with that speed, so in continuous time the
stand-in's frequency is proportional to vint and K_int is f / vint at the operating point (the deck's 10 ps steps
on the stages' 29 ps time constant bend it: 2.85% high in the run of 2026-12-21, within the 5% allowed); K_ictl
is K_int over 65 uA/0.6 V exactly; K_prop and K_sw are 0.3 and 0.5 of K_int within the stand-in's bend (10%);
every kick has the deck's charge; the 2.5 ps window has 400 time points a ns.
"""

import numpy as np
import pytest

from model import isf
from sim import blocks

ROOT = blocks.ROOT
DECK = ROOT / "benches" / "jitter_ring.sp"
MOCK = ROOT / "tests" / "cases" / "jitter_ring_mock" / "dut.sp"


def mock_deck(path, params=""):
    text = DECK.read_text()
    a, b = text.index("*---- DUT"), text.index("*---- measures")
    text = text[:a] + "*---- DUT (the stand-in)\n" + MOCK.read_text() + text[b:]
    if params:
        text = text.replace(".param band=4 vint0=0.6 nkick=24 qkick=0.72e-15 kgap=4 nlin=0 linph0=0", params)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("jring")
    init = tmp / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    header, cells = tmp / "header.spice", tmp / "cells.spice"
    header.write_text(".param vdd=1.2 vdd25=2.5\n")
    cells.write_text("* no cells\n")
    deck = mock_deck(tmp / "jitter_ring_mock.sp")
    mp = pytest.MonkeyPatch()
    mp.setenv("SPICE_USERINIT_DIR", str(init))
    try:
        want = ["f_op_hz", "v2g_v", "ictl_a", "kint_hz_per_v", "kictl_hz_per_a", "kprop_hz_per_v", "ksw_hz_per_v",
                "qkick_c", "qkick_meas_c", "nkick", "search_reached", "f_kick_hz", "f_nominal_hz"]
        figs, out, _ = blocks.run_bench(deck, tmp / "run", header, cells, want)
    finally:
        mp.undo()
    return figs, out, tmp / "run"


def test_the_search_reaches_2ghz(run):
    figs, out, _ = run
    assert figs["search_reached"] == 1
    assert abs(figs["f_op_hz"] - 2.0e9) < 0.0005 * 2.0e9
    assert out.count("search_hz = ") >= 2


def test_the_gains(run):
    figs, _, _ = run
    # the frequency proportional to vint: K_int = f / vint (3.17 GHz/V at 2.0 GHz and about 0.63 V)
    assert figs["kint_hz_per_v"] == pytest.approx(figs["f_op_hz"] / figs["v2g_v"], rel=0.05)
    assert 0.60 < figs["v2g_v"] < 0.66
    assert figs["kictl_hz_per_a"] == pytest.approx(figs["kint_hz_per_v"] * 0.6 / 65e-6, rel=1e-6)
    assert figs["ictl_a"] == pytest.approx(65e-6 * figs["v2g_v"] / 0.6, rel=1e-6)
    assert figs["kprop_hz_per_v"] == pytest.approx(0.3 * figs["kint_hz_per_v"], rel=0.1)
    assert figs["ksw_hz_per_v"] == pytest.approx(0.5 * figs["kint_hz_per_v"], rel=0.1)


def test_the_kicks_and_their_files(run):
    figs, _, folder = run
    assert figs["qkick_meas_c"] == pytest.approx(figs["qkick_c"], rel=1e-6)
    starts, charges = isf.read_kicks(folder / "kicks.txt")
    assert len(starts) == figs["nkick"] == 24
    assert np.all(charges == figs["qkick_c"])
    period = 1 / figs["f_kick_hz"]
    assert np.allclose(np.diff(starts), (4 + 1 / 24) * period, rtol=1e-3)
    got = isf.isf(folder / "kicks.txt", folder / "wave.txt")
    # the kicks sit at (k + 0.5)/24 of the period, give or take what the earlier kicks moved the ring
    assert np.allclose(got.phase, (np.arange(24) + 0.5) / 24, atol=0.03)


def test_the_kick_section_runs_at_2p5_ps(run):
    _, _, folder = run
    t = isf.read_wave(folder / "wave.txt")["time"]
    assert np.max(np.diff(t)) <= 2.5e-12 * (1 + 1e-6)
