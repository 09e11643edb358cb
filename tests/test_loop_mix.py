"""benches/loop_mix.py: its deck defines every subcircuit that the top (blocks/opphase.sp) instantiates."""

import re
from pathlib import Path

import pytest

from benches import loop_mix

ROOT = Path(__file__).resolve().parents[1]


def instantiated(netlist):
    """Subcircuit names of a netlist's X lines (continuations joined; the name is the last word without '=')."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    names = set()
    for line in lines:
        if line[:1] in "xX":
            words = [w for w in line.split() if "=" not in w]
            names.add(words[-1].lower())
    return names


def defined(deck):
    """Subcircuit names defined in the project's files that a deck's .include lines name (the kit's libraries and
    the run folder's own files left out)."""
    names = set()
    for path in re.findall(r"^\.include (\S+)$", deck, re.M):
        if path.startswith(str(ROOT) + "/"):
            names |= {n.lower() for n in re.findall(r"^\.subckt (\S+)", Path(path).read_text(), re.M | re.I)}
    return names


def test_instantiated_reads_continuations_and_parameters():
    text = "* a comment\nXa n1 n2\n+ n3 cellA Nx=2\nxb n4 cellb\nR1 a b 1k\n"
    assert instantiated(text) == {"cella", "cellb"}


# every block as transistors, and every block that has a behavioural stand-in as that stand-in
STAND_INS = {b for b in loop_mix.BLOCKS if (ROOT / "benches/behavioural" / f"{b}.sp").is_file()}


@pytest.mark.parametrize("behavioural", [set(), STAND_INS])
def test_deck_defines_every_cell_of_the_top(behavioural):
    top = (ROOT / "blocks/opphase.sp").read_text()
    used = instantiated(top.split(".subckt opphase", 1)[1])
    assert "div_dummy" in used and "cml_div2" in used
    missing = used - defined(loop_mix.deck(behavioural, "typ"))
    assert not missing, f"the loop deck defines none of {sorted(missing)}"


def test_deck_without_a_block_misses_it():
    # the check above can fail: a deck whose list lacks div_dummy leaves the top's dummies undefined
    blocks = [b for b in loop_mix.BLOCKS if b != "div_dummy"]
    saved = loop_mix.BLOCKS
    try:
        loop_mix.BLOCKS = blocks
        assert "div_dummy" not in defined(loop_mix.deck(set(), "typ"))
    finally:
        loop_mix.BLOCKS = saved


def test_unknown_block_and_corner_are_refused():
    with pytest.raises(SystemExit):
        loop_mix.main(["--behavioural", "nokit_block"])
    with pytest.raises(KeyError):
        loop_mix.deck(set(), "nokit")
