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

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import params as mparams  # noqa: E402
from model.waves import WaveError  # noqa: E402
from sim import jitter_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("k_int, vdd, pc", [
    (0.85e9, 1.2, 8),       # the nominal gain: 163.2 read as 163, 1958 / 163 = 12.0, 4 + pc = 12
    (0.85e9 * 12 / 13, 1.2, 9),   # 150.6 read as 151: 12.97, 4 + pc = 13
    (0.85e9 * 2, 1.2, 2),   # twice the gain: 326, 6.01
    (0.85e9, 1.2 * 12 / 13, 9),   # a lower supply steps the ladder's taps less
    (91 / 192e-9, 1.2, 15),       # a gain of 91 tenths: 21.5, held at pc 15 (the logic holds it up to 23.75)
    (600 / 192e-9, 1.2, 0),       # 600 tenths: 3.26, held at pc 0 (down to 3.2)
])
def test_the_trims_pc_follows_the_logics_rule(k_int, vdd, pc):
    # 10 x 64 x 10 ns x 0.025 x 1.2 V = 192e-9 tenths a Hz/V of slope at vdd 1.2 V
    assert jitter_bench.trim_pc(k_int, vdd) == pc


@pytest.mark.parametrize("k_int", [
    0.85e9 / 2,     # half the gain: 81.6 tenths, 1958 / 81.6 = 24.0 > 23.75: the logic fails its calibration
    0.85e9 * 4,     # four times: 652.8, 1958 / 652.8 = 3.0 < 3.2
    -0.85e9,        # a gain that is not positive
])
def test_a_gain_the_logic_refuses_has_no_trim(k_int):
    with pytest.raises(mparams.ParamError):
        jitter_bench.trim_pc(k_int, 1.2)


def _measurements(tmp_path, k_ictl=3.0e13, k_sw=4.0e9, overlap=150e-12):
    for name, case in (("ring", "isf_known"), ("noise", "noise_sources_known"), ("pump_noise", "noise_sources_known"),
                       ("refbuf_noise", "noise_sources_known")):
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
    assert g1["pumps"][0] == pytest.approx(2 * g0["pumps"][0], rel=1e-9)     # four times the duty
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
