"""Block benches run inside a command bench: a bench deck with the corner's header and cells, in its own folder.

signoff gives a command bench the corner's models and parameters ($SIGNOFF_HEADER) and the cells it lists
($SIGNOFF_NETLIST). A block bench's deck (benches/*.sp, or sim/*.sp) has a title line and no models: the run
deck is its title, the two includes, then the rest of it. Each runs with `ngspice -b` in a folder of its own,
with signoff's start-up file ($SPICE_USERINIT_DIR: one thread, the kit's OSDI models); its output is kept
there as run.log. A run that exits non-zero, reports an error or prints none of the figures asked of it raises
BlockError.

Every call simulates: nothing is kept between runs or taken from another bench's run (benches share no
results and write no cache).
"""

import importlib.util
import os
import resource
import subprocess
import time
from pathlib import Path

from model import params as mparams

ROOT = Path(__file__).resolve().parents[1]
BAD = ("Error:", "ERROR:", "simulation(s) aborted", "Simulation interrupted", "Timestep too small",
       "doAnalyses: TRAN", "incomplete or empty netlist")


def script(path):
    """A script of the project that is not in a package (a bench's post script, a test case's generator), loaded
    as a module from its path (relative to the project's root, or absolute)."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class BlockError(RuntimeError):
    """A block bench that failed inside the command."""


def environment():
    """(run folder, header, cells) from signoff's environment; raises if one is missing."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BlockError(f"not run by signoff: {' '.join(missing)} unset")
    return tuple(Path(os.environ[n]) for n in names)


def run_bench(deck, folder, header, cells, want=(), timeout=3 * 3600, params=None):
    """Run one bench deck in folder; returns (its `name = number` figures, its output text, wall seconds of the
    run). params ({name: number}) become `.param` lines just before the deck's first `.control` line (or its
    `.end`), after the deck's own: ngspice takes a parameter's last definition, so they set the deck's values.
    $ROOT in the deck is written out as the project's root, as signoff does for a deck bench. The simulator's CPU
    seconds (user and system, from the kernel's accounting of the child) go into folder/cpu.txt beside its log.
    timeout stops a simulator that hangs: three hours, far past any block bench's run (the ring bench's, the
    longest: 22.4, 21.3 and 28.1 minutes of CPU at typ, slow and fast inside the model bench of the whole run of
    e46b08e, 2026-12-21, and 1,920 s of wall at fast inside that of adb09e8, 2026-12-21, on loaded machines), so
    that a loaded machine never reaches it; the command's own `minutes` in signoff's configuration is the bound
    that gates."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck}: empty")
    # $ROOT stands for the project's root in a deck's paths (as signoff reads a deck): written out here, since
    # ngspice reads $ROOT as one of its own variables
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    if params:
        at = next((k for k, ln in enumerate(body) if ln.split()[:1] in ([".control"], [".end"])), None)
        if at is None:
            raise BlockError(f"{deck}: no .control or .end line to set its parameters before")
        body = body[:at] + [f".param {name}={value:.12g}" for name, value in params.items()] + body[at:]
    text = [lines[0], f".include {header}", f".include {cells}"] + body
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BlockError("no SPICE_USERINIT_DIR: the kit's start-up file (its OSDI models) comes from signoff")
    start = time.monotonic()
    env = dict(os.environ, ROOT=str(ROOT))
    code, stdout, stderr, cpu = run_child(["ngspice", "-b", "run.sp"], folder, env, timeout)
    if code is None:
        raise BlockError(f"{deck.name}: ngspice ran past {timeout} s")
    seconds = time.monotonic() - start
    out = stdout + stderr
    (folder / "run.log").write_text(out)
    (folder / "cpu.txt").write_text(f"cpu_s = {cpu:.1f}\nwall_s = {seconds:.1f}\n")
    if code != 0:
        raise BlockError(f"{deck.name}: ngspice exited {code} (see {folder / 'run.log'})")
    return _figures(deck, folder, out, stdout, want), out, seconds


def cpu_seconds(run):
    """The CPU seconds that run_bench recorded for the block bench run in folder run (its cpu.txt); raises
    BlockError when the file or its figure is missing."""
    path = Path(run) / "cpu.txt"
    if not path.is_file():
        raise BlockError(f"{run}: no cpu.txt")
    figs = mparams.figures(path.read_text())
    if "cpu_s" not in figs:
        raise BlockError(f"{run}: cpu.txt has no cpu_s")
    return figs["cpu_s"]


def children_cpu_s():
    """The CPU seconds (user and system) of every child process that this process has waited for so far, and of
    theirs (the kernel's account: getrusage of RUSAGE_CHILDREN): a command bench's simulator runs, Icarus and
    the post scripts. A command bench prints it at its end as `sim_cpu_s`, the figure that the README's table of
    the benches' time reads (docs/render_times.py)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_child(cmd, folder, env, timeout, log=None):
    """Run cmd in folder; returns (exit code, stdout, stderr, CPU seconds of the child), the code None when it ran
    past timeout (it is then killed). The CPU time (user and system) is the kernel's for that child alone, taken
    as it is reaped (os.wait4), so that runs in threads side by side each get their own. With log (a path) the
    child's stdout and stderr go into that file as they come, in their order, and are returned as stdout."""
    folder = Path(folder)
    out_path = Path(log) if log else folder / ".stdout"
    with open(out_path, "w+") as out, open(folder / ".stderr", "w+") as err:
        proc = subprocess.Popen(cmd, cwd=folder, env=env, stdout=out,
                                stderr=subprocess.STDOUT if log else err)
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                proc.kill()
                os.wait4(proc.pid, 0)
                proc.returncode = -9
                return None, "", "", 0.0
            time.sleep(0.5)
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    if not log:
        out_path.unlink()
    (folder / ".stderr").unlink()
    return proc.returncode, stdout, stderr, usage.ru_utime + usage.ru_stime


def _figures(deck, folder, out, stdout, want):
    """The run's figures; raises when its output reports a failure or lacks a figure asked of it."""
    for bad in BAD:
        if bad in out:
            raise BlockError(f"{deck.name}: ngspice reported '{bad}' (see {folder / 'run.log'})")
    figs = mparams.figures(stdout)
    missing = [w for w in want if w not in figs]
    if missing:
        raise BlockError(f"{deck.name}: no figure {' '.join(missing)} (see {folder / 'run.log'})")
    return figs
