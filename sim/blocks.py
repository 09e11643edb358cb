"""Block benches run inside a command bench: a bench deck with the corner's header and cells, in its own folder.

signoff gives a command bench the corner's models and parameters ($SIGNOFF_HEADER) and the cells it lists
($SIGNOFF_NETLIST). A block bench's deck (benches/*.sp, or sim/*.sp) has a title line and no models: the run
deck is its title, the two includes, then the rest of it. Each runs with `ngspice -b` in a folder of its own,
with signoff's start-up file ($SPICE_USERINIT_DIR: one thread, the kit's OSDI models); its output is kept
there as run.log. A run that exits non-zero, reports an
error or prints none of the figures asked of it raises BlockError.

A finished run is kept in build/cache/blocks/KEY (its output and the files it wrote), and run_bench takes a later
run of the same bench from there: KEY is a SHA-256 of everything the run reads, namely the deck, the corner's
header, the definitions of every cell the deck instantiates (followed through the cells they instantiate) taken
from the cells file, signoff's start-up file for ngspice, and the corner's SIGNOFF_* settings (less the three
that name the run's folder, header and cells file, whose places differ from run to run). The kit's own devices
are named in the header's libraries, whose text is not hashed (the kit does not change under a run). A cell file in which only cells the deck
does not use differ (a planted fault in a pump, say) gives the same key for a bench that does not use them, so the
fault's run re-runs only the benches that see it. A run that failed is not kept.
"""

import hashlib
import json
import os
import re
import shutil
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


CACHE = ROOT / "build" / "cache" / "blocks"
CACHE_FORMAT = "1"
CACHE_MAX_BYTES = 50 * 2**20        # a run whose files are larger than this is not kept
# signoff's settings that name files of one run (their text is in the key, their places are not: a fault's copy
# of the project has its own)
PATH_VARS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckt_defs(text):
    """{cell name (lower case): its .subckt .. .ends text} of a cells file."""
    defs, name, body = {}, None, []
    for raw in text.splitlines():
        head = raw.strip().split()
        if head and head[0].lower() == ".subckt" and len(head) > 1:
            name, body = head[1].lower(), [raw]
        elif name is not None:
            body.append(raw)
            if head and head[0].lower() == ".ends":
                defs[name] = "\n".join(body)
                name = None
    if name is not None:
        raise BlockError(f"the cells file's .subckt {name} has no .ends")
    return defs


def instantiated(text):
    """Every word (lower case) of the X lines of a SPICE text: the cell each instantiates is among them, and a
    node or parameter word that happens to name a cell only brings one more cell into the key."""
    names = set()
    for line in _logical_lines(text):
        if line[0] in "xX":
            names.update(w.lower() for w in re.split(r"[\s=]+", line)[1:])
    return names


def used_cells(deck_text, defs):
    """The cells of defs that the deck instantiates, followed through the cells they instantiate."""
    seen, todo = set(), sorted(instantiated(deck_text) & defs.keys())
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo.extend(sorted((instantiated(defs[name]) & defs.keys()) - seen))
    return seen


def _init_text(env):
    """signoff's start-up file for ngspice (its options and the kit's OSDI models), less the line that names the
    project's folder (a fault's copy of the project has another)."""
    init = Path(env.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file():
        return ""
    return "\n".join(ln for ln in init.read_text().splitlines() if not ln.strip().startswith("setcs sourcepath"))


def run_key(deck_text, header_text, cells_text, env=None):
    """The cache key of a bench run: SHA-256 of the deck, the header, the used cells, signoff's start-up file for
    ngspice and the SIGNOFF_* settings."""
    env = os.environ if env is None else env
    defs = subckt_defs(cells_text)
    h = hashlib.sha256()
    for part in ([CACHE_FORMAT, deck_text, header_text, _init_text(env)]
                 + [defs[n] for n in sorted(used_cells(deck_text, defs))]
                 + [f"{k}={env[k]}" for k in sorted(env) if k.startswith("SIGNOFF_") and k not in PATH_VARS]):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _cache_get(key, folder):
    """(output text, seconds of the run that made it) from the cache into folder, or None."""
    entry = CACHE / key
    meta = entry / "run.json"
    if not meta.is_file():
        return None
    info = json.loads(meta.read_text())
    for f in info["files"]:
        shutil.copyfile(entry / "files" / f, Path(folder) / f)
    return info["stdout"], info["stderr"], info["seconds"]


def _cache_put(key, folder, stdout, stderr, seconds):
    """Keep a finished run's output and files (those other than its deck and log) under its key."""
    files = [f for f in sorted(Path(folder).iterdir()) if f.is_file() and f.name not in ("run.sp", "run.log")]
    if sum(f.stat().st_size for f in files) + len(stdout) + len(stderr) > CACHE_MAX_BYTES:
        return
    tmp = CACHE / f".{key}.{os.getpid()}"
    shutil.rmtree(tmp, ignore_errors=True)
    (tmp / "files").mkdir(parents=True)
    for f in files:
        shutil.copyfile(f, tmp / "files" / f.name)
    (tmp / "run.json").write_text(json.dumps({"stdout": stdout, "stderr": stderr, "seconds": seconds,
                                              "files": [f.name for f in files]}))
    try:
        os.rename(tmp, CACHE / key)
    except OSError:                 # another run kept the same key first
        shutil.rmtree(tmp, ignore_errors=True)


def run_bench(deck, folder, header, cells, want=(), timeout=3 * 3600, cache=True):
    """Run one bench deck, or take its run from the cache; returns (its `name = number` figures, its output text,
    seconds of the run). timeout stops a simulator that hangs: three hours, far past any block bench's run (the
    ring bench's, the longest, takes 25 to 40 minutes), so that a loaded machine never reaches it; the command's
    own `minutes` in signoff's configuration is the bound that gates."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck}: empty")
    key = run_key("\n".join(lines), Path(header).read_text(), Path(cells).read_text()) if cache else None
    hit = _cache_get(key, folder) if cache else None
    if hit is not None:
        stdout, stderr, seconds = hit
        out = stdout + stderr
        (folder / "run.log").write_text(out)
        (folder / "cache.txt").write_text(f"taken from build/cache/blocks/{key} (a run of {seconds:.0f} s)\n")
        return _figures(deck, folder, out, stdout, want), out, seconds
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
    figs = _figures(deck, folder, out, done.stdout, want)
    if cache:
        _cache_put(key, folder, done.stdout, done.stderr, seconds)
    return figs, out, seconds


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
