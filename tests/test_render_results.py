"""docs/render_results.py on a made-up run folder (tests/cases/render_run) and on broken copies of it."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "render_run"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def render(run, readme=None, limits=None, markers=None):
    """(exit status, the README after, stderr) of the renderer on a run folder."""
    readme = readme or run / "README.md"
    limits = limits or run / "limits.toml"
    extra = ["--markers", markers] if markers else []
    done = subprocess.run([sys.executable, str(ROOT / "docs/render_results.py"), str(run), str(readme),
                           "--limits", str(limits), "--commit", "abc1234", "--run", "a test run"] + extra,
                          capture_output=True, text=True)
    return done.returncode, readme.read_text(), done.stderr


def rows(text):
    """{row: [cells]} of the rendered table."""
    out = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            out[cells[0]] = cells
    return out


@pytest.fixture
def rendered(tmp_path):
    status, text, err = render(copy_case(tmp_path))
    assert status == 0, err
    return text


def test_a_met_row_is_yes_with_its_figures(rendered):
    row = rows(rendered)["met_row"]
    assert row[1:] == [">= 2.2 GHz", "typ 3.7; slow 2.5; fast 4.5 GHz", "yes", "schematic", "binding"]


def test_a_missed_row_is_no_with_signoff_s_words(rendered):
    assert rows(rendered)["missed_row"][3] == "no: 27.7 ps (at most 20) at slow; 3 values from 15.43 to 27.7"


def test_a_pending_row_is_open(rendered):
    assert rows(rendered)["open_row"][3] == "open: 44 % (at least 45) at fast"


def test_a_nan_figure_is_not_met(rendered):
    row = rows(rendered)["nan_row"]
    assert row[2] == "typ nan MHz" and row[3].startswith("no:")


def test_a_negative_figure_under_a_lone_max_is_not_met(rendered):
    row = rows(rendered)["negative_row"]
    assert row[2] == "typ -5 mW" and row[3].startswith("no:")


def test_a_status_other_than_pass_is_not_yes(rendered):
    assert rows(rendered)["na_row"][3] == "n/a: nothing to judge: a made-up reason"


def test_the_verdict_is_signoff_s_not_the_limits(rendered, tmp_path):
    # 1.9 GHz lies over its 1.8 GHz max, yet signoff passed it: the table copies signoff
    assert rows(rendered)["outside_passed"][3] == "yes"
    # and in the other order: 15.43 ps lies under its 20 ps max at every corner, and signoff failed it
    run = copy_case(tmp_path / "other")
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][1]["text"] = "a made-up miss"
    (run / "report.json").write_text(json.dumps(report))
    (run / "spec/values.csv").write_text((run / "spec/values.csv").read_text().replace("27.7,ps", "15.0,ps"))
    status, text, err = render(run)
    assert status == 0, err
    assert rows(text)["missed_row"][3] == "no: a made-up miss"


def test_the_source_is_the_run_s_netlist_and_never_a_guess(rendered):
    assert rows(rendered)["outside_passed"][4] == "extracted"
    assert rows(rendered)["unnamed_row"][4] == "not named by the run"


def test_a_model_row_says_model_and_a_logic_row_says_rtl(rendered):
    assert rows(rendered)["model_row"][4] == "model (parameters from block benches: schematic)"
    assert rows(rendered)["logic_row"][4] == "logic RTL in its own bench (the model from fixed parameters, Icarus)"
    assert rows(rendered)["met_row"][4] == "schematic"


def test_rows_with_no_figure_are_listed_with_signoff_s_word(rendered):
    assert "no_figure" not in rows(rendered) and "stretch_row" not in rows(rendered)
    listed = rendered.split("Not covered by these runs (rows with no figure in this run", 1)[1]
    assert "- `no_figure` (model.bw_mhz, 1.5 to 2.5 MHz, binding)" in listed
    assert "Signoff: open: there is no [[bench]] named model yet" in listed
    assert "- `stretch_row` (loop.spur_dbc, <= -35 dBc, stretch)" in listed
    assert "not judged: stretch row stretch_row, not measured" in listed


def test_the_header_names_the_run_its_commit_and_signoff_s_verdict(rendered):
    assert "Figures from `a test run`" in rendered and "commit abc1234" in rendered
    assert "signoff's verdict SIGNOFF FAIL; checks not run: lock, faults" in rendered
    assert rendered.endswith("Text after the table stays.\n")


def test_the_values_file_may_name_the_run(tmp_path):
    run = copy_case(tmp_path)
    status, text, err = render(run / "spec" / "values.csv", run / "README.md", run / "limits.toml")
    assert status == 0, err
    assert rows(text)["met_row"][3] == "yes"


def broken(run, what):
    report = run / "report.json"
    if what == "no report":
        report.unlink()
    elif what == "no values":
        (run / "spec/values.csv").unlink()
    elif what == "garbled report":
        report.write_text(report.read_text()[:200])
    elif what == "no spec check":
        data = json.loads(report.read_text())
        del data["checks"]["spec"]
        report.write_text(json.dumps(data))
    elif what == "a row not judged":
        data = json.loads(report.read_text())
        data["checks"]["spec"]["items"] = [i for i in data["checks"]["spec"]["items"] if i["name"] != "missed_row"]
        report.write_text(json.dumps(data))
    elif what == "a stretch row neither judged nor noted":
        data = json.loads(report.read_text())
        data["checks"]["spec"]["notes"] = []
        report.write_text(json.dumps(data))
    elif what == "a row without a status":
        data = json.loads(report.read_text())
        del data["checks"]["spec"]["items"][0]["status"]
        report.write_text(json.dumps(data))
    elif what == "a nan row passed":
        data = json.loads(report.read_text())
        data["checks"]["spec"]["items"][3]["status"] = "pass"
        report.write_text(json.dumps(data))
    elif what == "garbled values":
        (run / "spec/values.csv").write_text("row;where;value\nmet_row;typ;3.7\n")


@pytest.mark.parametrize("what", ["no report", "no values", "garbled report", "no spec check", "a row not judged",
                                  "a stretch row neither judged nor noted", "a row without a status",
                                  "a nan row passed", "garbled values"])
def test_a_broken_run_fails_and_leaves_the_readme(tmp_path, what):
    run = copy_case(tmp_path)
    before = (run / "README.md").read_text()
    broken(run, what)
    status, after, err = render(run)
    assert status != 0 and err
    assert after == before


def test_a_readme_without_markers_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "README.md").write_text("no markers\n")
    status, after, _ = render(run)
    assert status != 0 and after == "no markers\n"


def test_named_markers_take_the_table_and_leave_the_results_markers_alone(tmp_path):
    run = copy_case(tmp_path)
    readme = run / "README.md"
    results = "<!-- results:begin -->\nresults kept\n<!-- results:end -->\n"
    readme.write_text(results + "<!-- bands:begin -->\nold\n<!-- bands:end -->\nafter\n")
    status, after, err = render(run, markers="bands")
    assert status == 0, err
    assert after.startswith(results) and after.endswith("<!-- bands:end -->\nafter\n")
    bands = after.split("<!-- bands:begin -->")[1].split("<!-- bands:end -->")[0]
    assert "old" not in bands and rows(bands)["met_row"][2] == "typ 3.7; slow 2.5; fast 4.5 GHz"


def test_a_readme_without_the_named_markers_fails(tmp_path):
    run = copy_case(tmp_path)
    before = (run / "README.md").read_text()
    status, after, err = render(run, markers="bands")
    assert status != 0 and "no bands markers" in err and after == before


def test_the_band_rows_of_the_model_bench_are_the_ring_s_and_the_agreement_is_model_against_transistors(tmp_path):
    run = copy_case(tmp_path)
    limits = run / "limits.toml"
    text = limits.read_text()
    text = text.replace('figure = "ring.fmax_ghz"', 'figure = "model.fmax_ghz"')
    text = text.replace('figure = "loop.min_pulse_pct"', 'figure = "loop.agree_pct"')
    limits.write_text(text)
    status, out, err = render(run)
    assert status == 0, err
    assert rows(out)["met_row"][4] == "schematic (the ring bench run by the model bench)"
    assert rows(out)["open_row"][4] == "model against transistors (schematic)"
    assert rows(out)["missed_row"][4] == "schematic"
    assert rows(out)["model_row"][4] == "model (parameters from block benches: schematic)"


def _renderer():
    import importlib.util
    spec = importlib.util.spec_from_file_location("render_results", ROOT / "docs" / "render_results.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


R = _renderer()


def _samples(values):
    return {f"typ sample {n}": (v, "ps", "schematic") for n, v in values}


@pytest.mark.parametrize("values", [[(1, "3.0"), (2, "1.4"), (3, "2.2")], [(1, "1.4"), (2, "3.0"), (3, "2.2")]])
def test_a_corner_s_samples_give_their_count_range_and_ends(values):
    text = R.cell(_samples(values))
    lo = next(n for n, v in values if v == "1.4")
    hi = next(n for n, v in values if v == "3.0")
    assert text == f"typ, 3 samples: 1.4 (sample {lo}) to 3.0 (sample {hi})"


def test_samples_sit_after_the_plain_corners_and_a_non_number_is_shown_whole():
    corners = {"slow": ("2", "ps", "schematic"), "typ": ("1", "ps", "schematic")}
    corners.update(_samples([(2, "nan"), (1, "1.5")]))
    assert R.cell(corners) == "typ 1; slow 2; typ, 2 samples: 1 1.5, 2 nan"


def test_the_trimmed_loops_rows_say_linear_loop_and_the_agreement_says_model():
    import importlib.util
    spec = importlib.util.spec_from_file_location("render_results", ROOT / "docs/render_results.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    corners = {"typ": ("2.02", "MHz", "schematic"), "fast": ("1.86", "MHz", "schematic")}
    for figure in ("loop.pre_trim_bw_mhz", "loop.pre_trim_peaking_db"):
        assert mod.source(corners, figure) == "linear loop on the transistor blocks' figures (schematic)"
    assert mod.source(corners, "loop.lock_err_ps") == "schematic"
    assert mod.source(corners, "loop.agree_pct") == "model against transistors (schematic)"
