"""Render README's table of the benches' time from a signoff run's folders: CPU and wall minutes of each bench.

The table sits between the markers `<!-- times:begin -->` and `<!-- times:end -->` in README.md and is generated:
edit this script, not the table. It reads, for every run that signoff made under the run folder's spec/ (one
folder a bench and corner: spec/BENCH/CORNER), the run's log (run.log for a deck bench, command.log for a command
bench):
  - CPU: the last `sim_cpu_s = X` line of the log, the simulator's CPU seconds as the bench itself printed them
    (a deck bench through benches/ngspice_cpu.sh at the end of its .control, a command bench as the sum of its
    children's CPU time: sim/blocks.py children_cpu_s);
  - wall: the log's last change less the time its command line was written (LOG.cmd, which signoff writes as it
    starts the run), so the time from the run's start to its last output.
Each bench's row gives these a corner, their sum over its corners, and its share of the CI budget (the CI budget
page's table, typed in below; a bench the page does not name has no share). The faults' runs (signoff reruns a
fault's bench in a patched copy: faults/NAME/run/spec/BENCH/CORNER) are read the same way, a row a fault, and
share the faults' budget. A run whose log or command line is
missing, or whose log has no sim_cpu_s or an unreadable one, makes it fail (exit 1) and leaves README.md as it
was: every bench in the run prints its CPU time.

Usage: python3 docs/render_times.py RUN README.md [--run "the words that name the run"] [--markers NAME]
RUN is the run's folder (build/signoff/opphase). --markers another pair of markers, `<!-- NAME:begin -->` and
`<!-- NAME:end -->` (the band rows' own run, build/signoff/bands, renders between the `bands-times` markers).
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
# the CI budget page's shares (CPU minutes for all of a bench's corners and samples) and the longest chain of
# runs it allows (wall minutes); pump, logic, reset and the load-cell and block benches in the run share one
SHARES = {"loop": (330, 60), "model": (80, 30), "mpd": (70, 30), "jitter": (40, 30), "phases": (30, 5),
          "flow": (15, 15)}
SHARED = ("pump", "replica", "logic", "reset", "buf_load", "sampler_load", "div_dummy")
# benches whose runs count in another bench's share: the ring bench of signoff/bands.toml carries the band rows at
# the crossings of the ranges, whose share is the model bench's (the band rows at the three sign-off corners)
SHARED_WITH = {"ring": "model"}
SHARED_SHARE = 30
FAULTS_SHARE = 25
CPU_LINE = re.compile(r"^\s*sim_cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class RenderError(ValueError):
    """A run folder whose times can't be read."""


def run_time(folder):
    """(CPU seconds, wall seconds) of the run in folder (spec/BENCH/CORNER)."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise RenderError(f"{folder}: {'no' if not logs else 'more than one'} run log (run.log or command.log)")
    log = logs[0]
    cmd = log.with_name(log.name + ".cmd")
    if not cmd.is_file():
        raise RenderError(f"{folder}: no {cmd.name}, so no start time")
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise RenderError(f"{log}: no sim_cpu_s line (the bench does not print its CPU time)")
    try:
        cpu = float(found[-1])
    except ValueError:
        raise RenderError(f"{log}: sim_cpu_s = {found[-1]!r} is not a number") from None
    if not cpu >= 0:
        raise RenderError(f"{log}: sim_cpu_s = {cpu} is not a CPU time")
    wall = log.stat().st_mtime - cmd.stat().st_mtime
    if wall < 0:
        raise RenderError(f"{log}: written before its command line")
    return cpu, wall


def corner_key(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def read_runs(folder):
    """{bench: {corner: (cpu s, wall s)}} of every run under folder/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RenderError(f"{spec}: no spec folder (not a signoff run folder)")
    runs = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        corners = {c.name: run_time(c) for c in sorted(bench.iterdir(), key=lambda p: corner_key(p.name))
                   if c.is_dir()}
        if corners:
            runs[bench.name] = corners
    if not runs:
        raise RenderError(f"{spec}: no runs")
    return runs


def minutes(seconds):
    return f"{seconds / 60:.1f}"


SAMPLE = re.compile(r"^(\S+)_sample_(\d+)$")


def corner_cells(corners):
    """A bench's CPU and wall minutes a corner (in the corners' order) and its CPU seconds over them all. A
    corner's mismatch samples (folders CORNER_sample_N) are one cell: their count, their sum of CPU minutes
    and the longest one's, and the range of their wall minutes."""
    plain = sorted((c for c in corners if not SAMPLE.match(c)), key=corner_key)
    cpu = [f"{c} {minutes(corners[c][0])}" for c in plain]
    wall = [f"{c} {minutes(corners[c][1])}" for c in plain]
    groups = {}
    for c in corners:
        m = SAMPLE.match(c)
        if m:
            groups.setdefault(m.group(1), []).append(corners[c])
    for corner in sorted(groups, key=corner_key):
        runs = groups[corner]
        cpus, walls = [r[0] for r in runs], [r[1] for r in runs]
        cpu.append(f"{corner}, {len(runs)} samples {minutes(sum(cpus))} (the longest {minutes(max(cpus))})")
        wall.append(f"{corner}, {len(runs)} samples {minutes(min(walls))} to {minutes(max(walls))} each")
    return "; ".join(cpu), "; ".join(wall), sum(cpu_s for cpu_s, _ in corners.values())


def read_faults(folder):
    """{fault: {bench: {corner: (cpu s, wall s)}}} of every fault's run under folder/faults (none: {})."""
    faults = Path(folder) / "faults"
    if not faults.is_dir():
        return {}
    out = {}
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
        if not (fault / "run").is_dir():
            raise RenderError(f"{fault}: no run folder (the fault's bench did not run)")
        out[fault.name] = read_runs(fault / "run")
    return out


def render(folder, run):
    runs = read_runs(folder)
    faults = read_faults(folder)
    lines = [f"CPU and wall minutes of each bench's runs in {run}, read from each run's log by "
             "`docs/render_times.py` (CPU: the simulator's own count that the bench prints as sim_cpu_s; wall: from "
             "the run's start to its last output, on a machine that carried as many runs as signoff started). "
             "Share: the CI budget's CPU minutes for all of a bench's corners, and its longest chain of runs.", "",
             "| bench | CPU minutes a corner | CPU minutes, all corners | share | wall minutes a corner | chain limit |",
             "|---|---|---|---|---|---|"]
    shared_total = 0.0
    for bench, corners in runs.items():
        cpu, wall, total = corner_cells(corners)
        if bench in SHARES:
            share, chain = (f"{SHARES[bench][0]}", f"{SHARES[bench][1]}")
        elif bench in SHARED_WITH:
            other = SHARED_WITH[bench]
            share, chain = f"(in {other}'s {SHARES[other][0]})", ""
        elif bench in SHARED:
            shared_total += total
            share, chain = f"(in the {SHARED_SHARE} shared)", ""
        else:
            share, chain = "none named", ""
        lines.append(f"| {bench} | {cpu} | {minutes(total)} | {share} | {wall} | {chain} |")
    faults_total = 0.0
    for fault, benches in faults.items():
        for bench, corners in benches.items():
            cpu, wall, total = corner_cells(corners)
            faults_total += total
            lines.append(f"| fault {fault} ({bench}) | {cpu} | {minutes(total)} | (in the faults' {FAULTS_SHARE}) "
                         f"| {wall} | |")
    benches_total = sum(c for corners in runs.values() for c, _ in corners.values())
    lines += ["", f"The benches that share the CI budget's {SHARED_SHARE} CPU minutes ({', '.join(SHARED)}) took "
              f"{minutes(shared_total)} in all; the faults' runs {minutes(faults_total)} of their {FAULTS_SHARE}; the "
              f"whole run's simulator CPU is {minutes(benches_total + faults_total)} minutes."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the run's folder (build/signoff/opphase)")
    parser.add_argument("readme")
    parser.add_argument("--run", dest="words", default="the last signoff run")
    parser.add_argument("--markers", default="times", help="the name in the README's markers (default: times)")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    begin, end = f"<!-- {args.markers}:begin -->", f"<!-- {args.markers}:end -->"
    try:
        text = readme.read_text()
        if begin not in text or end not in text:
            raise RenderError(f"{readme}: no {args.markers} markers")
        table = render(args.run, args.words)
    except (RenderError, OSError) as error:
        print(f"render_times: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(head + begin + "\n" + table + "\n" + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
