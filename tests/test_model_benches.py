"""Helpers of the benches' commands (sim/model_bench.py, sim/logic_bench.py) that pick what a run uses."""

import numpy as np
import pytest

from model import params as mp
from sim import logic_bench as lb
from sim import model_bench as mb


def curves(scale_by_band):
    p = {"vlo": 0.3, "vhi": 0.9}
    for b in range(8):
        s = scale_by_band[b]
        p[f"c0_{b}"], p[f"c1_{b}"], p[f"c2_{b}"] = s * 2.0e9, s * 0.9e9, 0.0
    return p


def test_preset_band_holds_2ghz_but_not_5_percent_off():
    # band 3: 2.0 GHz at 0.32 V (its range 1.982 .. 2.522 GHz: 1.9 GHz is out of reach); band 4 holds both
    p = curves([1.6, 1.4, 1.2, 1.0 / (1 - 0.28 * 0.45), 1.0, 0.8, 0.7, 0.6])
    band, sign, v2g = lb.preset_band(p)
    assert (band, sign) == (3, -1)
    assert mp.curve((p["c0_3"], p["c1_3"], 0.0), v2g) == pytest.approx(2.0e9)
    # every band wide enough for both offsets: none
    assert lb.preset_band(curves([2.0, 1.6, 1.3, 1.2, 1.0, 0.8, 0.7, 0.6])) is None


def test_capoff_band_takes_the_top_end_least_above_2ghz():
    # top ends (at vhi, 0.3 V above the centre): s x (2.0 + 0.27) GHz; scales 0.9, 0.885 and 1.0 give 2.043, 2.009
    # and 2.27 GHz, the others are under 2.0 GHz or farther above: band 5 (2.009), whichever order the bands hold
    # them in
    p = curves([1.6, 1.4, 1.2, 1.0, 0.9, 0.885, 0.7, 0.6])
    band, f_top = lb.capoff_band(p)
    assert band == 5 and f_top == pytest.approx(0.885 * 2.27e9)
    band, f_top = lb.capoff_band(curves([1.6, 1.4, 1.2, 1.0, 0.885, 0.9, 0.7, 0.6]))
    assert band == 4 and f_top == pytest.approx(0.885 * 2.27e9)
    # no band reaches 2.0 GHz at vhi: none
    assert lb.capoff_band(curves([0.88, 0.85, 0.8, 0.75, 0.7, 0.65, 0.6, 0.55])) is None


def test_cpu_at_interpolates_and_refuses_beyond():
    prog = [(1e-6, 2.0), (2e-6, 4.0), (4e-6, 10.0)]
    assert mb.cpu_at(prog, 3e-6) == pytest.approx(7.0)
    assert mb.cpu_at(prog, 0.5e-6) == pytest.approx(2.0)
    assert mb.cpu_at(prog, 5e-6) is None


def test_code_reads_levels_least_bit_first():
    t = np.arange(0, 10e-9, 1e-9)
    data = {"time": t, "b0": np.where(t > 4e-9, 1.2, 0.0), "b1": np.zeros_like(t), "b2": np.full_like(t, 1.2)}
    assert mb.code(data, ["b0", "b1", "b2"], 2e-9, 1.2) == 4
    assert mb.code(data, ["b0", "b1", "b2"], 6e-9, 1.2) == 5


def test_band_rows_come_from_the_model_benchs_own_ring_run(tmp_path, monkeypatch):
    # the ring bench's tables of tests/cases/ring_known (its README gives the figures, worked in closed form)
    import shutil
    from pathlib import Path
    monkeypatch.setenv("MPLCONFIGDIR", str(tmp_path / "mpl"))
    run = tmp_path / "blocks" / "ring"
    shutil.copytree(Path(__file__).parent / "cases" / "ring_known", run)
    lines, values = mb.band_figures(tmp_path)
    assert values["fmin_ghz"] == pytest.approx(1.24, abs=1e-6)
    assert values["fmax_ghz"] == pytest.approx(4.125, abs=1e-6)
    assert values["overlap_pct"] == pytest.approx(6.486, abs=1e-3)
    printed = mp.figures("\n".join(lines))
    assert printed["fmin_ghz"] == pytest.approx(1.24, abs=1e-4)
    assert printed["ring_band_2g"] == 4
    assert (run / "ring_tuning.png").is_file()
    (run / "ring_prop.txt").unlink()
    with pytest.raises(mp.ParamError, match="ring bench"):
        mb.band_figures(tmp_path)


def test_write_params_keeps_the_values_and_names_the_run_and_commit(tmp_path):
    out = tmp_path / "logic_params.inc"
    p = lb.write_params(lb.PARAMS, "signoff sim model --corner typ, 2026-12-21", "0123abcd", out=out,
                        head="feedbeef", date="2026-12-21")
    text = out.read_text()
    assert mp.read_spice(text) == mp.read_spice(lb.PARAMS.read_text()) == p
    head = " ".join(line[2:] for line in text.splitlines() if line.startswith("* "))
    assert "The run: signoff sim model --corner typ, 2026-12-21" in head and "Its commit: 0123abcd" in head
    assert "at commit feedbeef on 2026-12-21" in head and str(lb.PARAMS) in head
    assert all(len(line) <= 112 for line in text.splitlines())


def test_write_params_refuses_a_source_or_record_that_is_not_whole(tmp_path):
    out = tmp_path / "logic_params.inc"
    with pytest.raises(mp.ParamError, match="the run and the commit"):
        lb.write_params(lb.PARAMS, " ", "0123abcd", out=out)
    with pytest.raises(mp.ParamError, match="the run and the commit"):
        lb.write_params(lb.PARAMS, "a run", "", out=out)
    short = tmp_path / "short.inc"
    short.write_text("\n".join(line for line in lb.PARAMS.read_text().splitlines() if "m_rp " not in line))
    with pytest.raises(mp.ParamError, match="missing rp"):
        lb.write_params(short, "a run", "0123abcd", out=out)
    with pytest.raises(FileNotFoundError):
        lb.write_params(tmp_path / "none.inc", "a run", "0123abcd", out=out)
    assert not out.exists()


def test_static_span_is_whole_periods_before_the_last_edge():
    rises = 10e-9 + 10e-9 * np.arange(150)
    t0, t1 = mb.static_span(rises)
    assert t1 == pytest.approx(rises[-1] - 5e-9) and t1 - t0 == pytest.approx(1e-6)
    with pytest.raises(mb.figures.FigureError):
        mb.static_span(rises[:100])


def test_static_error_is_up_width_less_dn_width():
    # up 160 ps and dn 150 ps wide each 10 ns period at 1.2 V: fb late by 10 ps; swapped, early by 10 ps
    up, dn = 1.2 * 160e-12 / 10e-9, 1.2 * 150e-12 / 10e-9
    assert mb.static_error(up, dn, 1.2) == pytest.approx(10e-12)
    assert mb.static_error(dn, up, 1.2) == pytest.approx(-10e-12)
    with pytest.raises(mb.figures.FigureError):
        mb.static_error(up, dn, 0.0)


def test_static_error_takes_out_what_charged_c_int():
    # 10 ps measured while vint rose 0.1 mV over 100 periods on 70 pF: 70 aC a period, 3.5 ps of 20 uA
    up, dn = 1.2 * 160e-12 / 10e-9, 1.2 * 150e-12 / 10e-9
    dq = 70e-12 * 0.1e-3 / 100
    assert mb.static_error(up, dn, 1.2, dq, 20e-6) == pytest.approx(6.5e-12)
    assert mb.static_error(up, dn, 1.2, -dq, 20e-6) == pytest.approx(13.5e-12)
    with pytest.raises(mb.figures.FigureError):
        mb.static_error(up, dn, 1.2, dq, 0.0)


def test_cold_static_reads_its_run(tmp_path):
    # a span of 100 periods: up 160 ps, dn 150 ps, vint 0.6 V flat: 10 ps; vint missing: the figure fails
    _, rises, _ = mb.cold_edges()
    p = {"vlog": 1.2, "cint": 70e-12, "iiu3": 20e-6, "iiu6": 20e-6, "iiu9": 20e-6}
    (tmp_path / "run.log").write_text(f"static_up = {1.2 * 0.016}\nstatic_dn = {1.2 * 0.015}\n"
                                      "static_va = 0.6\nstatic_vb = 0.6\n")
    e, drift = mb.cold_static(tmp_path, p, rises)
    assert e == pytest.approx(10e-12) and drift == 0
    (tmp_path / "run.log").write_text("static_up = 0.0192\nstatic_dn = 0.018\nstatic_va = 0.6\n")
    with pytest.raises(mb.loopmodel.ModelError, match="static_vb"):
        mb.cold_static(tmp_path, p, rises)
