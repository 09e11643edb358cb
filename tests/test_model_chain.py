"""The divider chain's stage delays (model/chain.py)."""

import numpy as np
import pytest

from model import chain
from model.waves import WaveError


def square(t, period, delay, high=1.0, low=-1.0, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, high, low)


def write(path, t, cols):
    names = ["time", "xin", "x1", "x2", "xc", "xfb"]
    rows = np.column_stack([t] + cols)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows))


def test_known_delays(tmp_path):
    t = np.arange(0, 60e-9, 1e-12)
    xin = np.sin(2 * np.pi * 2e9 * t)
    x1 = square(t, 1e-9, 30e-12)
    x2 = square(t, 2e-9, 30e-12 + 40e-12)
    xc = square(t, 2e-9, 70e-12 + 100e-12, 1.2, 0.0)
    xfb = square(t, 10e-9, 170e-12 + 150e-12, 1.2, 0.0, duty=0.4)
    write(tmp_path / "d.txt", t, [xin, x1, x2, xc, xfb])
    out = chain.delays(tmp_path / "d.txt", 1.2)
    assert out["dly_d2a_ps"] == pytest.approx(30, abs=1)
    assert out["dly_d2b_ps"] == pytest.approx(40, abs=1)
    assert out["dly_c2c_ps"] == pytest.approx(100, abs=1)
    assert out["dly_d5_ps"] == pytest.approx(150, abs=1)
    assert out["div5_duty_pct"] == pytest.approx(40, abs=0.5)


def test_an_output_not_locked_to_its_input_is_refused():
    t = np.arange(0, 60e-9, 1e-12)
    xin = np.sin(2 * np.pi * 2e9 * t)
    x1 = square(t, 1.07e-9, 30e-12)
    with pytest.raises(chain.ChainError):
        chain.stage_delay(t, xin, x1, 0.0, 0.0)
    assert chain.stage_delay(t, xin, square(t, 1e-9, 30e-12), 0.0, 0.0)[0] == pytest.approx(30e-12, abs=1e-12)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "d.txt").write_text("time xin x1\n0 1 2\n1 2 x\n")
    with pytest.raises(WaveError, match="not a number"):
        chain.delays(tmp_path / "d.txt", 1.2)
    with pytest.raises(WaveError, match="no such waveform file"):
        chain.delays(tmp_path / "missing.txt", 1.2)
