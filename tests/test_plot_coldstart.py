"""docs/plot_coldstart.py: it draws a cold start's columns, and fails on a missing or incomplete waveform."""

import numpy as np
import pytest

from model.waves import WaveError
from sim import blocks

pc = blocks.script("docs/plot_coldstart.py")

NAMES = ["time", "v(fghz)", "v(vint)", "v(b0)", "v(b1)", "v(b2)", "v(frc)", "v(hold)", "v(lock)"]


def write(folder, names, rows=200):
    (folder / "coldstart").mkdir(parents=True)
    t = np.linspace(0, 10e-6, rows)
    cols = [t] + [np.full(rows, 0.6) for _ in names[1:]]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{c[i]:.6g}" for c in cols) for i in range(rows))
    (folder / "coldstart" / "waves.txt").write_text(text + "\n")


def test_draws_a_whole_cold_start(tmp_path):
    write(tmp_path, NAMES)
    out = tmp_path / "p.png"
    assert pc.main([str(tmp_path), str(out)]) == 0
    assert out.stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    assert pc.main([str(tmp_path), str(tmp_path / "p.png")]) == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, [n for n in NAMES if n != "v(lock)"])
    assert pc.main([str(tmp_path), str(tmp_path / "p.png")]) == 1
    assert not (tmp_path / "p.png").exists()


def test_short_file_fails(tmp_path):
    write(tmp_path, NAMES, rows=20)
    with pytest.raises(WaveError, match="too few"):
        pc.load(tmp_path)
