"""sim/ring_bands.py: the band rows from the ring deck run without its gain windows (its run stood in)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import blocks, ring_bands  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "ring_known"
INNER = "4 0.45 1.99 9.6\n4 0.55 2.07 10.0\n"


def stand_in(failed=0, table=True, calls=None):
    """A run_bench that writes ring_known's sixteen band ends (its table without the band of 2.0 GHz's inner
    points) where the deck would, and returns the deck's figures."""
    def run_bench(deck, folder, header, cells, want=(), params=None):
        if calls is not None:
            calls.append((Path(deck), dict(params or {}), list(want)))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if table:
            text = (KNOWN / "ring_table.txt").read_text()
            assert INNER in text
            (folder / "ring_table.txt").write_text(text.replace(INNER, ""))
        return {"ring_failed_points": failed, "ring_settle_drift_pct": 0.0123}, "", 1.0
    return run_bench


def figures(lines):
    out = {}
    for line in lines:
        name, eq, value = line.partition(" = ")
        if eq:
            out[name] = float(value)
    return out


def test_the_deck_runs_without_its_gain_windows_and_gives_the_band_rows(tmp_path):
    calls = []
    figs = figures(ring_bands.measure(tmp_path, "h.spice", "c.spice", stand_in(calls=calls)))
    assert calls == [(ROOT / "benches" / "ring.sp", {"gains": 0}, ring_bands.WANT)]
    assert figs["fmin_ghz"] == pytest.approx(1.24, abs=1e-6)
    assert figs["fmax_ghz"] == pytest.approx(4.125, abs=1e-6)
    # least overlap: bands 4 and 5, (1.97 - 1.85) / 1.85 (bands 0 and 1 give 7.95 %)
    assert figs["overlap_pct"] == pytest.approx(100 * (1.97 - 1.85) / 1.85, abs=1e-3)
    assert figs["ring_failed_points"] == 0 and figs["ring_settle_drift_pct"] == pytest.approx(0.0123)
    assert (tmp_path / "ring" / "ring_tuning.png").is_file()


def test_a_point_the_deck_could_not_time_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no whole periods"):
        ring_bands.measure(tmp_path, "h", "c", stand_in(failed=2))


def test_a_missing_or_whole_run_s_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such table"):
        ring_bands.measure(tmp_path / "a", "h", "c", stand_in(table=False))
    run = tmp_path / "b" / "ring"
    run.mkdir(parents=True)

    def whole(deck, folder, header, cells, want=(), params=None):
        shutil.copy(KNOWN / "ring_table.txt", Path(folder) / "ring_table.txt")
        return {"ring_failed_points": 0, "ring_settle_drift_pct": 0.0}, "", 1.0
    with pytest.raises(blocks.BlockError, match="points between"):
        ring_bands.measure(tmp_path / "b", "h", "c", whole)


def test_outside_signoff_it_fails():
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "sim" / "ring_bands.py")], capture_output=True, text=True,
                          cwd=ROOT, env=env)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr
