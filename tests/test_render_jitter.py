"""docs/render_jitter.py: README's jitter table from a jitter bench's command.log, written for these tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import render_jitter  # noqa: E402

GROUPS = {"ring": 3.0, "control": 4.0, "tail_mirror": 0.0, "swing": 12.0, "pumps": 0.0, "filter": 0.0,
          "reference": 0.0}


def _run(tmp_path, groups=GROUPS, total=13.0, extra=""):
    bench = tmp_path / "spec" / "jitter" / "typ"
    bench.mkdir(parents=True)
    lines = ["jitter: an estimate", "largest sources (ps, an estimate):", "  swing  x  12.0"]
    lines += [f"{g}_rj_ps = {v}" for g, v in groups.items()] + [f"rj_ps = {total}", extra]
    (bench / "command.log").write_text("\n".join(lines) + "\n")
    (bench / "phase_noise.png").write_bytes(b"png")
    return tmp_path


def test_the_table_gives_each_group_and_its_share_of_the_total(tmp_path):
    table, _ = render_jitter.render(_run(tmp_path), "the run of abc1234")
    rows = [r for r in table.splitlines() if r.startswith("| ")]
    swing = next(r for r in rows if "swing reference" in r)
    ring = next(r for r in rows if "ring's stages" in r)
    assert "| 12 |" in swing and "85.2 %" in swing          # 144 / 169
    assert "| 3 |" in ring and "5.3 %" in ring              # 9 / 169
    assert "**13**" in rows[-1] and "abc1234" in table


@pytest.mark.parametrize("drop", ["swing", "rj"])
def test_a_missing_group_or_total_fails(tmp_path, drop):
    groups = {g: v for g, v in GROUPS.items() if g != drop}
    folder = _run(tmp_path, groups=groups) if drop != "rj" else _run(tmp_path)
    if drop == "rj":
        log = folder / "spec" / "jitter" / "typ" / "command.log"
        log.write_text("\n".join(ln for ln in log.read_text().splitlines() if not ln.startswith("rj_ps")))
    with pytest.raises(render_jitter.RenderError, match="no "):
        render_jitter.render(folder, "r")


def test_a_garbled_value_or_a_missing_plot_fails(tmp_path):
    folder = _run(tmp_path, extra="swing_rj_ps = twelve")
    with pytest.raises(render_jitter.RenderError, match="not a number"):
        render_jitter.render(folder, "r")
    other = _run(tmp_path / "b")
    (other / "spec" / "jitter" / "typ" / "phase_noise.png").unlink()
    with pytest.raises(render_jitter.RenderError, match="phase_noise.png"):
        render_jitter.render(other, "r")
