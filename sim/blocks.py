"""Block benches run inside a command bench: a bench deck with the corner's header and cells, in its own folder.

signoff gives a command bench the corner's models and parameters ($SIGNOFF_HEADER) and the cells it lists
($SIGNOFF_NETLIST). A block bench's deck (benches/*.sp, or sim/*.sp) has a title line and no models: the run
deck is its title, the two includes, then the rest of it. Each runs with `ngspice -b` in a folder of its own,
with signoff's start-up file ($SPICE_USERINIT_DIR: one thread, the kit's OSDI models); its output is kept
there as run.log. A run that exits non-zero, reports an
error or prints none of the figures asked of it raises BlockError.
"""

import os
import subprocess
import time
from pathlib import Path

from model import params as mparams

ROOT = Path(__file__).resolve().parents[1]
BAD = ("Error:", "ERROR:", "simulation(s) aborted", "Simulation interrupted", "Timestep too small",
       "doAnalyses: TRAN", "incomplete or empty netlist")


class BlockError(RuntimeError):
    """A block bench that failed inside the command."""


def environment():
    """(run folder, header, cells) from signoff's environment; raises if one is missing."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BlockError(f"not run by signoff: {' '.join(missing)} unset")
    return tuple(Path(os.environ[n]) for n in names)


def run_bench(deck, folder, header, cells, want=(), timeout=3600):
    """Run one bench deck; returns (its `name = number` figures, its output text, seconds)."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck}: empty")
    text = [lines[0], f".include {header}", f".include {cells}"] + lines[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BlockError("no SPICE_USERINIT_DIR: the kit's start-up file (its OSDI models) comes from signoff")
    start = time.monotonic()
    env = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck.name}: ngspice ran past {timeout} s") from None
    seconds = time.monotonic() - start
    out = done.stdout + done.stderr
    (folder / "run.log").write_text(out)
    if done.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exited {done.returncode} (see {folder / 'run.log'})")
    for bad in BAD:
        if bad in out:
            raise BlockError(f"{deck.name}: ngspice reported '{bad}' (see {folder / 'run.log'})")
    figs = mparams.figures(done.stdout)
    missing = [w for w in want if w not in figs]
    if missing:
        raise BlockError(f"{deck.name}: no figure {' '.join(missing)} (see {folder / 'run.log'})")
    return figs, out, seconds
