"""The control path's jitter estimate (benches/v2i_noise_post.py) against closed forms and on broken input.

The known case (tests/cases/v2i_noise_known) is a noise file in the deck's format, generated for these tests by
make_case.py beside it:
a flat transimpedance of 2 kOhm, v2i_prop's XRc white at 0.6 pA/rtHz, v2i_int's XMPo a flicker of 0.4 pA/rtHz
at 1 MHz, the ring's XQd white at 0.8 pA/rtHz, ictl_dc 75 uA, names with spaces and a repeated generator name
as ngspice writes them.
"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model.waves import WaveError
from sim import blocks

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/v2i_noise_known"
post = blocks.script("benches/v2i_noise_post.py")

F1, F2 = 1e4, 50e6
K = 2.0e9 / 75e-6
NO_LOOP = {"n": 20, "k_int": 1.0, "k_prop": 1.0, "i_int": 1e-30, "i_prop": 1e-30, "r": 1.0, "c_int": 1.0,
           "c_p": 1e-30}


def first_order(f_c):
    """A loop whose closed loop is w_c / (s + w_c): |1 - H|^2 = f^2 / (f^2 + f_c^2)."""
    w_c = 2 * math.pi * f_c
    return {"n": 20, "k_int": 1.0, "k_prop": 1e8, "i_int": 1e-30, "i_prop": 1e-4, "c_int": 1.0,
            "r": w_c * 20 / (1e-4 * 1e8), "c_p": 1e-30}


def ps(variance):
    return math.sqrt(variance) / (2 * math.pi * 2.0e9) * 1e12


def white_first_order(density, f_c):
    a = K ** 2 * density ** 2
    return ps(a / f_c * (math.atan(F2 / f_c) - math.atan(F1 / f_c)))


def flicker_first_order(density_1mhz, f_c):
    b = K ** 2 * density_1mhz ** 2 * 1e6
    g = lambda f: math.log(f ** 2 / (f ** 2 + f_c ** 2))  # noqa: E731
    return ps(b / (2 * f_c ** 2) * (g(F2) - g(F1)))


FREQ = np.logspace(3, 8, 101)


def test_the_known_case_is_what_its_generator_writes():
    gen = blocks.script(CASE / "make_case.py")
    assert (CASE / "v2i_noise.txt").read_text() == gen.text()


def test_white_noise_without_a_loop_is_the_closed_form():
    s = (1e-12) ** 2 * np.ones_like(FREQ)
    want = ps(K ** 2 * 1e-24 * (1 / F1 - 1 / F2))
    assert post.jitter_ps(FREQ, s, K, NO_LOOP) == pytest.approx(want, rel=0.01)


def test_flicker_noise_without_a_loop_is_the_closed_form():
    s = (1e-12) ** 2 * 1e6 / FREQ
    want = ps(K ** 2 * 1e-24 * 1e6 / 2 * (1 / F1 ** 2 - 1 / F2 ** 2))
    assert post.jitter_ps(FREQ, s, K, NO_LOOP) == pytest.approx(want, rel=0.01)


def test_white_and_flicker_through_a_first_order_loop_are_the_closed_forms():
    p = first_order(2e6)
    assert post.jitter_ps(FREQ, 1e-24 * np.ones_like(FREQ), K, p) == pytest.approx(white_first_order(1e-12, 2e6),
                                                                                   rel=0.01)
    assert post.jitter_ps(FREQ, 1e-24 * 1e6 / FREQ, K, p) == pytest.approx(flicker_first_order(1e-12, 2e6),
                                                                           rel=0.01)


def test_the_design_loop_is_near_a_first_order_loop_of_its_bandwidth():
    # the design values' 2 MHz loop with its peaking: within a factor of 1.6 of a first-order 2 MHz loop
    s = 1e-24 * np.ones_like(FREQ)
    locked = post.jitter_ps(FREQ, s, K, post.loop_values())
    assert 0.8 * white_first_order(1e-12, 2e6) < locked < 1.6 * white_first_order(1e-12, 2e6)
    assert locked < 0.2 * post.jitter_ps(FREQ, s, K, NO_LOOP)


def test_known_case_groups_devices_and_gives_the_closed_form():
    p = first_order(2e6)
    figures, top, _ = post.estimate(CASE, p)
    want = math.hypot(white_first_order(0.6e-12, 2e6), flicker_first_order(0.4e-12, 2e6))
    assert figures["ctl_rj_ps"] == pytest.approx(want, rel=0.01)
    assert figures["ring_mirror_rj_ps"] == pytest.approx(white_first_order(0.8e-12, 2e6), rel=0.01)
    assert figures["k_ghz_per_ma"] == pytest.approx(K * 1e-12)
    assert figures["ctl_pa_1mhz"] == pytest.approx(math.hypot(0.6, 0.4), rel=0.01)
    assert figures["ctl_pa_10khz"] == pytest.approx(math.hypot(0.6, 4.0), rel=0.01)
    assert [name for name, *_ in top] == ["xvp.xrc", "xvi.xmpo"]
    assert figures["top1_pct"] + figures["top2_pct"] == pytest.approx(100, rel=1e-3)


def _write_case(tmp_path, text):
    (tmp_path / "v2i_noise.txt").write_text(text)
    return tmp_path


def _swap_sources(text):
    """The known case with XRc and XMPo's amplitudes swapped: XMPo white at 0.6, XRc a flicker of 0.4 at 1 MHz."""
    lines = text.splitlines()
    header = lines[0].split()
    cols = [k for k, word in enumerate(header) if word in ("onoise_n.xvi.xmpo.nsg13_hv_pmos", "onoise_n.xvp.xrc.nr1")]
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[cols[0]], words[cols[1]] = words[cols[1]], words[cols[0]]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def test_the_largest_source_is_picked_in_both_orders(tmp_path):
    p = first_order(2e6)
    _, top, _ = post.estimate(_write_case(tmp_path, _swap_sources((CASE / "v2i_noise.txt").read_text())), p)
    assert [name for name, *_ in top] == ["xvi.xmpo", "xvp.xrc"]


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    shutil.copy(CASE / "v2i_noise.txt", tmp_path / "v2i_noise.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    out = capsys.readouterr().out
    for name in ("ctl_rj_ps", "ring_mirror_rj_ps", "top1_pct", "top2_pct", "v2i_int_rj_ps", "v2i_prop_rj_ps"):
        assert f"\n{name} = " in out


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        post.estimate(tmp_path, NO_LOOP)
    assert post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("garble", ["word", "short_row", "no_inoise", "lost_device", "nan", "no_frequency"])
def test_a_garbled_file_fails(tmp_path, garble):
    lines = (CASE / "v2i_noise.txt").read_text().splitlines()
    if garble == "word":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif garble == "short_row":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif garble == "no_inoise":
        lines[0] = lines[0].replace("inoise_spectrum", "onoise_n.xvi.xzz.r")
    elif garble == "lost_device":
        lines[0] = lines[0].replace("onoise_q.xr.xqd.qnpn13g2 ", "onoise_q.xr.xqd.qnpn13g2_b ", 1)
    elif garble == "nan":
        words = lines[9].split()
        words[4] = "nan"
        lines[9] = " ".join(words)
    elif garble == "no_frequency":
        lines[0] = lines[0].replace("frequency", "time", 1)
    with pytest.raises(WaveError):
        post.estimate(_write_case(tmp_path, "\n".join(lines) + "\n"), NO_LOOP)
