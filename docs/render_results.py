"""Render README's results table from a signoff run's own report (report.json) and figures (spec/values.csv).

The table sits between the markers `<!-- results:begin -->` and `<!-- results:end -->` in README.md and is
generated: edit this script, not the table. It judges nothing. For each row of the specification (in the order
of the locked limits, whose limit and words it prints) it takes:
  - Met: signoff's own item for the row in report.json (checks.spec.items: name, status, text, and pending when
    the row stands in signoff/pending): "yes" for status pass; otherwise "no", or "open" when the item carries
    pending, with signoff's text; a stretch row that signoff did not judge says so from the report's notes;
  - Figure: the row's values at each corner from the run's spec/values.csv;
  - From: what the run simulated, the values' netlist column (schematic, extracted, ...) as signoff wrote it; a
    row whose values name no netlist says "not named by the run", never a guess; a row of the bench `model` says
    that its figure is the loop model's, from block benches on those netlists, and one of the bench `logic` that
    it is the logic's RTL around the model.
A missing or unreadable report or values file, a report without a spec check, a row of the limits that the
report neither judged nor noted, a judged row with no verdict, or a row that signoff passed with a figure that is
not a number makes it fail (exit 1) and leaves README.md as it was.

Usage: python3 docs/render_results.py RUN README.md [--run "signoff run signoff/opphase.toml"] [--commit REV]
RUN is the run's folder (build/signoff/opphase) or its spec/values.csv. --commit names the commit that the run
was made of, when that is not this checkout's HEAD, as for a run in a clean clone; --limits another limits file
or configuration (its [[spec]] rows); --markers another pair of markers, `<!-- NAME:begin -->` and
`<!-- NAME:end -->` (the band rows' own run, signoff/bands.toml, renders between the `bands` markers).
"""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "fast")


def markers(name):
    """The README's begin and end markers of the table called name."""
    return f"<!-- {name}:begin -->", f"<!-- {name}:end -->"


class RenderError(ValueError):
    """A run whose report or figures can't be rendered."""


def run_folder(path):
    """The run's folder, from the folder itself or its spec/values.csv."""
    path = Path(path)
    if path.name == "values.csv":
        return path.parent.parent
    return path


def read_report(folder):
    """signoff's report.json of the run: {row: item}, the spec check's notes, the verdict and the checks not run."""
    path = folder / "report.json"
    if not path.is_file():
        raise RenderError(f"{path}: no report (the run did not finish, or this is not a run folder)")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RenderError(f"{path}: not a signoff report with a spec check ({error!r})") from None
    for name, item in items.items():
        if not item.get("status"):
            raise RenderError(f"{path}: row {name} has no status")
    return {"items": items, "notes": list(spec.get("notes", [])), "verdict": verdict,
            "not_run": list(report.get("not_run", [])), "spec_status": spec.get("status", "")}


def read_values(folder):
    """{row: {corner: (value, unit, netlist)}} from the run's spec/values.csv; a file without its header fails."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RenderError(f"{path}: no values file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise RenderError(f"{path}: not a signoff values.csv (row, where, value, unit, netlist)")
        values = {}
        for line in reader:
            if not line["row"] or not line["where"]:
                raise RenderError(f"{path}: a line without its row or corner")
            values.setdefault(line["row"], {})[line["where"]] = (line["value"], line["unit"], line["netlist"] or "")
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f">= {spec['min']:g} {unit}"
    return f"<= {spec['max']:g} {unit}"


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def cell(corners):
    """Each corner's value; a corner's mismatch samples ("typ sample 3") as their count, their range and the
    sample at each end."""
    plain = [c for c in corners if not SAMPLE.match(c)]
    parts = [f"{c} {corners[c][0]}" for c in sorted(plain, key=corner_order)]
    runs = {}
    for c in corners:
        m = SAMPLE.match(c)
        if m:
            runs.setdefault(m.group(1), []).append((int(m.group(2)), corners[c][0]))
    for corner in sorted(runs, key=corner_order):
        samples = sorted(runs[corner])
        numbers = [(float(v), n, v) for n, v in samples if is_number(v)]
        if len(numbers) != len(samples):
            parts.append(f"{corner}, {len(samples)} samples: " + ", ".join(f"{n} {v}" for n, v in samples))
            continue
        lo, hi = min(numbers), max(numbers)
        parts.append(f"{corner}, {len(samples)} samples: {lo[2]} (sample {lo[1]}) to {hi[2]} (sample {hi[1]})")
    return "; ".join(parts)


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def verdict(item):
    """The Met cell, from signoff's item alone."""
    if item["status"] == "pass":
        return "yes"
    text = " ".join(str(item.get("text", "")).split())
    word = "open" if item.get("pending") else ("no" if item["status"] == "fail" else item["status"])
    return f"{word}: {text}" if text else word


# figures that the bench `model` prints from the ring bench run it makes for the model's tuning curves: the
# ring's own (transistor) figures, not the model's
RING_IN_MODEL = ("model.fmin_ghz", "model.fmax_ghz", "model.overlap_pct")
# figures that the loop bench's pre-stage prints of the loop that the bandwidth trim leaves: the linear loop on its
# transistor blocks' measured gains, currents and filter, not a transistor run of the closed loop
TRIM_IN_LOOP = ("loop.pre_trim_bw_mhz", "loop.pre_trim_peaking_db")


def source(corners, figure=""):
    """What the run simulated for the row's figures: the netlist column's kinds, or that it names none. The
    figures of the bench `model` are the loop model's, from parameters that its block benches measured on those
    netlists, except the band rows, which are its ring bench run's; those of the bench `logic` are the logic's RTL
    around the model from a fixed parameter file; the loop bench's agreement is the model against the
    transistors, and its trimmed loop's bandwidth and peaking the linear loop on its blocks' figures."""
    kinds = sorted({netlist for _value, _unit, netlist in corners.values() if netlist})
    named = ", ".join(kinds) if kinds else "not named by the run"
    bench = figure.split(".")[0]
    if figure in RING_IN_MODEL:
        return f"{named} (the ring bench run by the model bench)"
    if figure == "loop.agree_pct":
        return f"model against transistors ({named})"
    if figure in TRIM_IN_LOOP:
        return f"linear loop on the transistor blocks' figures ({named})"
    if bench == "model":
        return f"model (parameters from block benches: {named})"
    if bench == "logic":
        return "logic RTL in its own bench (the model from fixed parameters, Icarus)"
    return named


def stretch_note(name, notes):
    for note in notes:
        if f"stretch row {name}" in note:
            return note
    return None


def render(folder, run, rev=None, limits_path=None):
    folder = run_folder(folder)
    limits = tomllib.loads(Path(limits_path or ROOT / "signoff/opphase.limits.toml").read_text())
    report = read_report(folder)
    values = read_values(folder)
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    not_run = f"; checks not run: {', '.join(report['not_run'])}" if report["not_run"] else ""
    lines = [f"Figures from `{run}`, {stamp:%Y-%m-%d %H:%M} UTC, commit {rev or commit()}: signoff's verdict "
             f"SIGNOFF {report['verdict']}{not_run}. Generated by `docs/render_results.py` from that run's "
             "`report.json` (Met: signoff's own item for each row) and `spec/values.csv` (Figure, and From: the "
             "netlist the run simulated).", "",
             "| Row | Limit | Figure | Met | From | Binding |", "|---|---|---|---|---|---|"]
    missing = []
    for spec in limits["spec"]:
        name = spec["name"]
        kind = "stretch" if spec.get("stretch") else "binding"
        item = report["items"].get(name)
        corners = values.get(name, {})
        if item is None:
            note = stretch_note(name, report["notes"]) if spec.get("stretch") else None
            if note is None:
                raise RenderError(f"row {name}: signoff's report neither judged nor noted it")
            met = f"not judged: {note}"
        else:
            met = verdict(item)
            bad = [c for c, (value, _u, _n) in corners.items() if not is_number(value)]
            if item["status"] == "pass" and bad:
                raise RenderError(f"row {name}: signoff passed it, but its figure at {', '.join(bad)} is not a number "
                                  "in values.csv: the report and the values disagree")
        if not corners:
            missing.append(f"- `{name}` ({spec['figure']}, {limit_text(spec)}, {kind}): {spec['about']}. "
                           f"Signoff: {met}")
            continue
        unit = spec.get("unit", "")
        lines.append(f"| {name} | {limit_text(spec)} | {cell(corners)} {unit} | {met} | {source(corners, spec['figure'])} | {kind} |")
    lines += ["", "Not covered by these runs (rows with no figure in this run, with signoff's word for each; \"open\" rows stand in "
              "`signoff/pending`):", ""]
    lines += missing or ["- none"]
    return "\n".join(lines)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    name = head.stdout.strip() or "no commit"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the run's folder (build/signoff/opphase) or its spec/values.csv")
    parser.add_argument("readme")
    parser.add_argument("--run", dest="command", default="signoff run signoff/opphase.toml")
    parser.add_argument("--commit", default=None, help="the commit the run was made of (default: HEAD here)")
    parser.add_argument("--limits", default=None, help="the limits file (default: signoff/opphase.limits.toml)")
    parser.add_argument("--markers", default="results", help="the name in the README's markers (default: results)")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    begin, end = markers(args.markers)
    try:
        text = readme.read_text()
        if begin not in text or end not in text:
            raise RenderError(f"{readme}: no {args.markers} markers")
        table = render(args.run, args.command, args.commit, args.limits)
    except (RenderError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"render_results: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(head + begin + "\n" + table + "\n" + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
