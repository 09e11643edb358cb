"""docs/render_times.py: each bench's CPU and wall minutes from its runs' logs."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import render_times  # noqa: E402


def make_run(folder, bench, corner, cpu_text, wall_s, log="run.log"):
    """A run folder spec/BENCH/CORNER with its log (its last sim_cpu_s line cpu_text) written wall_s after its
    command line."""
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    cmd = run / f"{log}.cmd"
    cmd.write_text("ngspice -b run.sp\n")
    body = f"x = 1\n\nsim_cpu_s = {cpu_text}\n" if cpu_text else "x = 1\n"
    (run / log).write_text(body)
    os.utime(cmd, (1000.0, 1000.0))
    os.utime(run / log, (1000.0 + wall_s, 1000.0 + wall_s))
    return run


def test_cpu_and_wall_of_a_run(tmp_path):
    run = make_run(tmp_path, "mpd", "typ", "1234.50", 600.0)
    cpu, wall = render_times.run_time(run)
    assert cpu == pytest.approx(1234.5, abs=1e-9)
    assert wall == pytest.approx(600.0, abs=1e-6)


def test_the_table_gives_minutes_a_corner_their_sum_and_the_share(tmp_path):
    make_run(tmp_path, "mpd", "typ", "600", 900.0)
    make_run(tmp_path, "mpd", "slow", "1200", 1800.0)
    make_run(tmp_path, "mpd", "fast", "2400", 3000.0)
    make_run(tmp_path, "pump", "typ", "60", 90.0)
    make_run(tmp_path, "logic", "typ", "180", 300.0, log="command.log")
    table = render_times.render(tmp_path, "a test run")
    line = next(ln for ln in table.splitlines() if ln.startswith("| mpd |"))
    # 600, 1200, 2400 s: 10, 20, 40 minutes, 70 in all, in the corners' order whatever the folders' order
    assert line == "| mpd | typ 10.0; slow 20.0; fast 40.0 | 70.0 | 70 | typ 15.0; slow 30.0; fast 50.0 | 30 |"
    # the shared share: pump 1 + logic 3 minutes
    assert "took 4.0 in all" in table
    assert "the faults' runs 0.0 of their 25" in table
    assert "the whole run's simulator CPU is 74.0 minutes" in table


def test_each_faults_run_is_a_row_of_its_own_and_counts_in_the_total(tmp_path):
    make_run(tmp_path, "mpd", "typ", "600", 900.0)
    make_run(tmp_path / "faults" / "pc3" / "run", "pump", "slow", "120", 200.0)
    make_run(tmp_path / "faults" / "pc3" / "run", "pump", "typ", "60", 100.0)
    make_run(tmp_path / "faults" / "unwrap" / "run", "logic", "typ", "300", 400.0, log="command.log")
    table = render_times.render(tmp_path, "a test run")
    line = next(ln for ln in table.splitlines() if ln.startswith("| fault pc3 (pump) |"))
    # typ before slow whatever the folders' order: 1 and 2 minutes, 3 in all
    assert line == "| fault pc3 (pump) | typ 1.0; slow 2.0 | 3.0 | (in the faults' 25) | typ 1.7; slow 3.3 | |"
    assert "| fault unwrap (logic) | typ 5.0 | 5.0 |" in table
    # mpd 10 + faults 3 + 5 minutes
    assert "the faults' runs 8.0 of their 25" in table
    assert "the whole run's simulator CPU is 18.0 minutes" in table


def test_a_fault_whose_bench_did_not_run_fails(tmp_path):
    make_run(tmp_path, "mpd", "typ", "600", 900.0)
    (tmp_path / "faults" / "pc3").mkdir(parents=True)
    with pytest.raises(render_times.RenderError, match="no run folder"):
        render_times.render(tmp_path, "a test run")
    make_run(tmp_path / "faults" / "pc3" / "run", "pump", "typ", "", 100.0)
    with pytest.raises(render_times.RenderError, match="no sim_cpu_s"):
        render_times.render(tmp_path, "a test run")


def test_a_log_without_its_cpu_time_fails(tmp_path):
    make_run(tmp_path, "mpd", "typ", "", 10.0)
    with pytest.raises(render_times.RenderError, match="no sim_cpu_s"):
        render_times.read_runs(tmp_path)


def test_a_garbled_cpu_time_fails(tmp_path):
    make_run(tmp_path, "mpd", "typ", "1.2.3", 10.0)
    with pytest.raises(render_times.RenderError, match="not a number"):
        render_times.read_runs(tmp_path)


def test_a_run_without_its_command_line_or_log_fails(tmp_path):
    run = make_run(tmp_path, "mpd", "typ", "5", 10.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(render_times.RenderError, match="no run.log.cmd"):
        render_times.read_runs(tmp_path)
    (run / "run.log").unlink()
    with pytest.raises(render_times.RenderError, match="no run log"):
        render_times.read_runs(tmp_path)
    with pytest.raises(render_times.RenderError, match="no spec folder"):
        render_times.read_runs(tmp_path / "elsewhere")


def test_readme_is_left_alone_when_the_run_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- times:begin -->\nold\n<!-- times:end -->\nb\n")
    make_run(tmp_path / "run", "mpd", "typ", "", 10.0)
    assert render_times.main([str(tmp_path / "run"), str(readme)]) == 1
    assert "old" in readme.read_text()
    (tmp_path / "run" / "spec" / "mpd" / "typ" / "run.log").write_text("sim_cpu_s = 120\n")
    os.utime(tmp_path / "run" / "spec" / "mpd" / "typ" / "run.log", (1060.0, 1060.0))
    os.utime(tmp_path / "run" / "spec" / "mpd" / "typ" / "run.log.cmd", (1000.0, 1000.0))
    assert render_times.main([str(tmp_path / "run"), str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and "| mpd | typ 2.0 | 2.0 | 70 | typ 1.0 | 30 |" in text


@pytest.mark.parametrize("order", [(60.0, 180.0, 120.0), (180.0, 60.0, 120.0)])
def test_a_corner_s_samples_are_one_cell_with_their_sum_and_longest(order):
    corners = {f"typ_sample_{n + 1}": (cpu, 30.0 + n * 6) for n, cpu in enumerate(order)}
    corners["slow"] = (600.0, 700.0)
    cpu, wall, total = render_times.corner_cells(corners)
    assert cpu == "slow 10.0; typ, 3 samples 6.0 (the longest 3.0)"
    assert wall == "slow 11.7; typ, 3 samples 0.5 to 0.7 each"
    assert total == pytest.approx(960.0)


def test_the_ring_bench_counts_in_the_model_bench_s_share(tmp_path):
    make_run(tmp_path, "ring", "fast_hot", "300", 320.0)
    make_run(tmp_path, "ring", "slow_cold", "420", 430.0)
    table = render_times.render(tmp_path, "a test run")
    line = next(ln for ln in table.splitlines() if ln.startswith("| ring |"))
    assert line == "| ring | fast_hot 5.0; slow_cold 7.0 | 12.0 | (in model's 80) | fast_hot 5.3; slow_cold 7.2 |  |"
    assert "took 0.0 in all" in table and "the whole run's simulator CPU is 12.0 minutes" in table


def test_named_markers_take_the_table_and_a_readme_without_them_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("<!-- times:begin -->\nkept\n<!-- times:end -->\n<!-- bands-times:begin -->\nold\n"
                      "<!-- bands-times:end -->\n")
    make_run(tmp_path / "run", "ring", "fast_hot", "300", 320.0)
    assert render_times.main([str(tmp_path / "run"), str(readme), "--markers", "bands-times"]) == 0
    text = readme.read_text()
    assert "kept" in text and "old" not in text and "| ring | fast_hot 5.0 |" in text
    readme.write_text("<!-- times:begin -->\nkept\n<!-- times:end -->\n")
    assert render_times.main([str(tmp_path / "run"), str(readme), "--markers", "bands-times"]) == 1
    assert readme.read_text() == "<!-- times:begin -->\nkept\n<!-- times:end -->\n"
