"""sim/jitter_bench.py: the trim's pc from the ring's gain, and the budget built from run folders of known content.

The trim's known answers are worked from the logic's page ("The logic: opphase_ctrl", the trim): at the nominal
gain of 0.85 GHz/V over a 30 mV tap step the logic reads GAIN = 163.2 and takes 4 + pc = 12; it holds pc at 15 or 0
while TRIM_NUM / GAIN lies within 3.2 .. 23.75 and fails its calibration beyond (half or four times the gain). The budget runs on
the synthetic run folders of tests/cases/isf_known and tests/cases/noise_sources_known (written for the readers'
own tests), with loop values written here; what it is checked against is how each source's jitter must scale."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import params as mparams  # noqa: E402
from model.waves import WaveError  # noqa: E402
from sim import jitter_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("k_int, vdd, pc", [
    (0.85e9, 1.2, 10),      # the nominal gain: 163.2 read as 163, 2300 / 163 = 14.11, 4 + pc = 14
    (0.85e9 * 12 / 13, 1.2, 11),  # 150.6 read as 151: 15.23, 4 + pc = 15
    (0.85e9 * 2, 1.2, 3),   # twice the gain: 326, 7.06
    (0.85e9, 1.2 * 12 / 13, 11),  # a lower supply steps the ladder's taps less
    (101 / 192e-9, 1.2, 15),      # a gain of 101 tenths: 22.8, held at pc 15 (the logic holds it up to 23.75)
    (680 / 192e-9, 1.2, 0),       # 680 tenths: 3.38, held at pc 0 (down to 3.2)
])
def test_the_trims_pc_follows_the_logics_rule(k_int, vdd, pc):
    # 10 x 64 x 10 ns x 0.025 x 1.2 V = 192e-9 tenths a Hz/V of slope at vdd 1.2 V
    assert jitter_bench.trim_pc(k_int, vdd) == pc


@pytest.mark.parametrize("k_int", [
    0.85e9 / 2,     # half the gain: 81.6 tenths, 2300 / 81.6 = 28.2 > 23.75: the logic fails its calibration
    0.85e9 * 4.5,   # 4.5 times: 734.4, 2300 / 734.4 = 3.13 < 3.2
    -0.85e9,        # a gain that is not positive
])
def test_a_gain_the_logic_refuses_has_no_trim(k_int):
    with pytest.raises(mparams.ParamError):
        jitter_bench.trim_pc(k_int, 1.2)


def _measurements(tmp_path, k_ictl=3.0e13, k_sw=4.0e9, overlap=150e-12):
    for name, case in (("ring", "isf_entries"), ("ring_pair", "isf_entries"), ("noise", "noise_sources_known"),
                       ("pump_noise", "noise_sources_known"), ("refbuf_noise", "noise_sources_known")):
        shutil.copytree(CASES / case, tmp_path / name, dirs_exist_ok=True)
    ring = {"f_op_hz": 2.0e9, "v2g_v": 0.63, "kint_hz_per_v": 790e6, "kictl_hz_per_a": k_ictl, "ictl_a": 74e-6,
            "kprop_hz_per_v": 263e6, "ksw_hz_per_v": k_sw}
    return {"ring": ring, "lf": {"cint": 69.6e-12, "rp": 12.2e3, "cp": 1.52e-12},
            "pfd": {"pfd_overlap": overlap}, "ref": {}, "noise": {},
            "pump": {"iint_up_a": 20e-6, "iint_dn_a": 20e-6, "iprop_up_a": 48e-6, "iprop_dn_a": 48e-6},
            "pc": 9, "folder": tmp_path}


def test_each_sources_jitter_scales_with_its_own_gain_and_duty_alone(tmp_path):
    base, _ = jitter_bench.budget(_measurements(tmp_path / "a"))
    more, _ = jitter_bench.budget(_measurements(tmp_path / "b", k_ictl=6.0e13, k_sw=2.0e9, overlap=600e-12))
    g0, g1 = base.by_group(), more.by_group()
    assert set(g0) == {"ring", "control", "tail mirror", "swing", "pumps", "filter", "reference"}
    assert g1["control"][0] == pytest.approx(2 * g0["control"][0], rel=1e-9)
    assert g1["tail mirror"][0] == pytest.approx(2 * g0["tail mirror"][0], rel=1e-9)
    assert g1["swing"][0] == pytest.approx(g0["swing"][0] / 2, rel=1e-9)
    assert 2 * g0["pumps"][0] < g1["pumps"][0] < 4 * g0["pumps"][0]     # four times the duty: white 2x, slow 4x
    for same in ("ring", "filter", "reference"):
        assert g1[same][0] == pytest.approx(g0[same][0], rel=1e-9)
    assert base.rj_ps() == pytest.approx(math.sqrt(sum(v[0] ** 2 for v in g0.values())), rel=1e-9)


def test_a_missing_run_file_fails(tmp_path):
    m = _measurements(tmp_path)
    (tmp_path / "noise" / "stage_noise.txt").unlink()
    with pytest.raises(WaveError, match="stage_noise.txt"):
        jitter_bench.budget(m)


def test_the_plot_is_drawn_again_from_a_runs_sources_and_a_garbled_file_fails(tmp_path):
    import numpy as np
    f = np.logspace(4, np.log10(50e6), 50)
    rows = np.column_stack([f, 1e-30 / f, 2e-30 / f, 3e-30 / f])
    src = tmp_path / "jitter_sources.txt"
    np.savetxt(src, rows, header="densities by group: f_hz ring tail mirror total")
    assert jitter_bench.main(["--plot", str(src), str(tmp_path / "p.png")]) == 0
    assert (tmp_path / "p.png").stat().st_size > 1000
    np.savetxt(src, rows[:, :3], header="densities by group: f_hz ring tail mirror total")
    assert jitter_bench.main(["--plot", str(src), str(tmp_path / "q.png")]) == 1
    assert not (tmp_path / "q.png").exists()


# ---- absolute answers of two terms, worked apart from the code -----------------------------------------------
# The loop of _measurements (K_int 790, K_prop 263 MHz/V, 20 and 48 uA, C_int 69.6 pF, rp 12.2 kOhm, C_p 1.52 pF)
# as its state equations written out here (state: the error at the PFD in s, the ring's offset from vint in Hz,
# vprop - vcm in V): a timing disturbance d at fb enters the error as s d, so the output keeps H = s e1' (sI - A)^-1
# e1 of the ring's own timing and 1 - H of the reference's. The sources' densities are the known cases' closed
# forms (tests/cases/noise_sources_known/README.md, tests/cases/isf_known/README.md), and each term is the
# integral over 10 kHz to 50 MHz by scipy's quad in ln f (the code sums trapezoids on a grid of its own).
KT = 1.380649e-23 * 300.15
PA2, NV2 = 1e-24, 1e-18
F_REF, F0 = 100e6, 20 * 100e6
LOOP = {"k_int": 790e6, "k_prop": 263e6, "i_int": 20e-6, "i_prop": 48e-6, "r": 12.2e3, "c_int": 69.6e-12,
        "c_p": 1.52e-12}


def _high_pass(f, p=LOOP):
    a = np.array([[0.0, -1 / F0, -p["k_prop"] / F0],
                  [p["k_int"] * p["i_int"] * F_REF / p["c_int"], 0.0, 0.0],
                  [p["i_prop"] * F_REF / p["c_p"], 0.0, -1 / (p["r"] * p["c_p"])]])
    s = 2j * math.pi * f
    return s * np.linalg.solve(s * np.eye(3) - a, np.array([1.0, 0.0, 0.0]))[0]


def _rj_ps(density):
    value, _ = integrate.quad(lambda u: density(math.exp(u)) * math.exp(u), math.log(1e4), math.log(50e6),
                              limit=400, epsrel=1e-10)
    return math.sqrt(value) * 1e12


def test_the_ring_term_is_its_closed_form_through_the_loop(tmp_path):
    # stage 1's devices in the known noise case, each at its entry: the loads and bands (differential at p1, p6: two
    # load resistors at kT/R each, a load pmos at 2.56 pA^2/Hz plus 289 pA^2/Hz of flicker at 10 kHz, a band switch
    # rising as f^2 towards 10 GHz), the pair's unmapped generators (0.2 of 40.96 pA^2/Hz each, at balance), XQa1's
    # base-side resistances (2.0 nV^2/Hz in series with its base), its collector shot noise (51.84 pA^2/Hz, at
    # 251 uA), the tail (65 pA^2/Hz and 400 pA^2/Hz of flicker at 10 kHz into t1)
    def load(f):
        return (2 * KT / 1190.966 + 2.56 * PA2 + 289 * PA2 * 1e4 / f
                + 4 * PA2 * (f / 1e10) ** 2 / (1 + (f / 1e10) ** 2))

    def tail(f):
        return 65 * PA2 + 400 * PA2 * 1e4 / f

    points = np.logspace(3, 10, 141)
    band = points[(points > 0.99e7) & (points < 1.01e9)]
    # the ISFs of tests/cases/isf_entries (its generator's H): p1 H_C + H_A sin + H_B cos(4 pi tau + 0.3) rad/C;
    # t1 0.2e13 + 1.5e13 cos(4 pi tau); ce 2e13 sin(2 pi tau + 0.4); vb 2e12 sin(2 pi tau - 0.5) rad/(V s). ce is
    # weighted by ic_a1 (a trapezoid: 0 to 0.2 of the cycle, 1 mA from 0.3 to 0.7, 0 from 0.8) over the 251 uA
    # of the noise case's point, integrated here by quad
    p1 = (0.3e13 ** 2 + 2.5e13 ** 2 / 2 + 0.6e13 ** 2 / 2, -0.3e13)
    t1 = (0.2e13 ** 2 + 1.5e13 ** 2 / 2, 0.2e13)
    vb = (2e12 ** 2 / 2, 0.0)

    def w(tau):
        return 1e-3 * np.interp(tau, [0, 0.2, 0.3, 0.7, 0.8, 1], [0, 0, 1, 1, 0, 0]) / 251e-6

    def h_ce(tau):
        return 2e13 * math.sin(2 * math.pi * tau + 0.4)

    kinks = [0.2, 0.3, 0.7, 0.8]
    ce = (integrate.quad(lambda x: h_ce(x) ** 2 * w(x), 0, 1, points=kinks, epsabs=0, epsrel=1e-10)[0],
          integrate.quad(lambda x: h_ce(x) * math.sqrt(w(x)), 0, 1, points=kinks, epsabs=0, epsrel=1e-10)[0])
    # (density, white level, count, (<h^2 w>, <h sqrt(w)>))
    rows = [(load, min(load(band)), 4, p1), (lambda f: 16.384 * PA2, 16.384 * PA2, 4, p1),
            (lambda f: 2.0 * NV2, 2.0 * NV2, 2, vb), (lambda f: 51.84 * PA2, 51.84 * PA2, 2, ce),
            (tail, min(tail(band)), 1, t1)]

    def timing(f):
        s_phi = 5 * sum(n * (h2w * white + hw ** 2 * max(dens(f) - white, 0.0)) for dens, white, n, (h2w, hw) in rows)
        return abs(_high_pass(f)) ** 2 * s_phi / (2 * math.pi * f) ** 2 / (2 * math.pi * F0) ** 2

    want = _rj_ps(timing)
    assert 50 < want < 200
    b, info = jitter_bench.budget(_measurements(tmp_path))
    assert b.by_group()["ring"][0] == pytest.approx(want, rel=1e-3)
    assert info["entries"]["ce"]["h2w_mean"] == pytest.approx(ce[0], rel=1e-3)
    assert info["entries"]["ce"]["hw_mean"] == pytest.approx(ce[1], rel=1e-3)


def test_the_pumps_white_level_takes_the_duty_and_their_slow_noise_its_square(tmp_path):
    # the known pump files: cp_int 22.09 + 13.69 + 0.25 + 0.0025 pA^2/Hz white and 1600 pA^2/Hz of flicker at 10 kHz
    # (its source XMps); cp_prop 576 + 361 + 56.25 + 0.16 + 1e-6 white and 4e4 of flicker at 10 kHz (XMpr). At a
    # duty d the white part takes d and the flicker d^2: a duty four times larger makes the white part's jitter
    # twice and the flicker's four times larger
    d = 150e-12 / 10e-9
    b, _ = jitter_bench.budget(_measurements(tmp_path, overlap=150e-12))
    rows = {name: rj for name, _, rj in b.by_source()}
    white_int = (22.09 + 13.69 + 0.25 + 0.0025) * PA2
    p = dict(LOOP)

    def int_timing(f, dens):
        s = 2j * math.pi * f
        return abs(_high_pass(f) / (s * F0) * p["k_int"] / (s * p["c_int"])) ** 2 * dens

    # XMps alone: its white level is its least from 10 to 100 MHz, 22.09 + 1600 x 1e4 / 1e8 = 22.25 pA^2/Hz, the rest
    # its slow part
    want = _rj_ps(lambda f: int_timing(f, d * 22.25 * PA2 + d ** 2 * max(1600 * 1e4 / f - 0.16, 0) * PA2))
    assert rows["cp_int xcpi.xmps"] == pytest.approx(want, rel=2e-3)
    want = _rj_ps(lambda f: int_timing(f, d * 13.69 * PA2))
    assert rows["cp_int xcpi.xmns"] == pytest.approx(want, rel=2e-3)
    assert white_int > 0


def test_refbuf_folds_its_noise_above_half_the_reference_into_a_white_floor(tmp_path):
    # each stage's own devices at its own node (single poles) over that stage's slew, as the known case has them
    own = [((400 * NV2, 2e9), (625 * NV2, 2e9), 1.8e10), ((225 * NV2, 3e9), (324 * NV2, 3e9), 3e10),
           ((144 * NV2, 4e9), (196 * NV2, 4e9), 3e10), ((100 * NV2, 3e9), (144 * NV2, 3e9), 4e10)]

    def density(f):
        return sum((a1 / (1 + (f / f1) ** 2) + a2 / (1 + (f / f2) ** 2)) / slew ** 2
                   for (a1, f1), (a2, f2), slew in own)

    # the variance above F_REF / 2 (to the files' last frequency, 100 GHz), integrated in closed form, is sampled
    # by each reference edge: a white floor of 2 sigma^2 / F_REF below F_REF / 2
    above = sum(a / slew ** 2 * fp * (math.atan(1e11 / fp) - math.atan(F_REF / 2 / fp))
                for pole1, pole2, slew in own for a, fp in (pole1, pole2))
    floor = 2 * above / F_REF
    want = _rj_ps(lambda f: abs(1 - _high_pass(f)) ** 2 * (density(f) + floor))
    in_band = _rj_ps(lambda f: abs(1 - _high_pass(f)) ** 2 * density(f))
    assert want > 5 * in_band          # the floor carries most of it
    b, _ = jitter_bench.budget(_measurements(tmp_path))
    assert b.by_group()["reference"][0] == pytest.approx(want, rel=1e-3)


def _ring_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "blocks" / f"{name}.sp").read_text() for name in ("ring_core", "ring_replica")))
    return cells


def test_measure_runs_each_deck_once_and_hands_on_their_figures(tmp_path, monkeypatch):
    # every deck's run replaced by a stand-in that returns the figures asked for: 1.0 for each, but the gains, the
    # kicks' asked and delivered amounts (equal) and the frequencies (equal), so that measure()'s own control and
    # checks run in full on the committed ring's two cells (signoff's cells file lists them; the bench adds the ring)
    runs = []

    def fake_run(deck, folder, header, cells, want, params=None, log=print):
        runs.append(Path(deck).name)
        figs = {name: 1.0 for name in want}
        figs.update({"kint_hz_per_v": 0.85e9, "f_kick_hz": 2.0e9, "v2g_v": 0.63})
        if Path(deck).name == "lf.sp":
            figs.update({"lf_cint_pf": 69.6, "lf_rp_kohm": 12.2, "lf_cp_pf": 1.52})
        if Path(deck).name == "pfd.sp":
            figs.update({"reset_delay_ps": 150.0, "ref_up_ps": 60.0, "fb_dn_ps": 60.0})
        return figs

    monkeypatch.setattr(jitter_bench, "run", fake_run)
    m = jitter_bench.measure(tmp_path, "* header", _ring_cells(tmp_path), 1.2, log=lambda *a: None)
    assert sorted(runs) == sorted(["jitter_ring.sp", "jitter_ring.sp", "lf.sp", "pfd.sp", "refbuf_noise.sp",
                                   "jitter_noise.sp", "pump_noise.sp"])
    assert m["pc"] == 10  # the nominal gain's trim (the first case above)
    assert m["lf"]["cint"] == pytest.approx(69.6e-12) and m["lf"]["rp"] == pytest.approx(12.2e3)
    assert "ring_probe" in (tmp_path / "cells_probe.spice").read_text()


def test_measure_stops_when_the_pair_run_kicks_at_another_frequency(tmp_path, monkeypatch):
    def fake_run(deck, folder, header, cells, want, params=None, log=print):
        figs = {name: 1.0 for name in want}
        figs.update({"kint_hz_per_v": 0.85e9, "v2g_v": 0.63,
                     "f_kick_hz": 2.0e9 * (1.01 if Path(folder).name == "ring_pair" else 1.0)})
        figs.update({"lf_cint_pf": 69.6, "lf_rp_kohm": 12.2, "lf_cp_pf": 1.52, "reset_delay_ps": 150.0,
                     "ref_up_ps": 60.0, "fb_dn_ps": 60.0})
        return figs

    monkeypatch.setattr(jitter_bench, "run", fake_run)
    with pytest.raises(mparams.ParamError, match="kicked at"):
        jitter_bench.measure(tmp_path, "* header", _ring_cells(tmp_path), 1.2, log=lambda *a: None)
