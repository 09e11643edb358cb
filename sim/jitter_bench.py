"""Command of the bench `jitter`: the locked loop's random jitter at its operating point, an estimate from the
ring's impulse sensitivity and the devices' .noise through the locked loop's transfer functions.

Run by signoff (`signoff sim signoff/opphase.toml jitter --corner typ`) from the project's root, with the corner's
header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR. Every figure it prints is an
estimate: ngspice's devices are silent in transient, so no transient here has random jitter (its kicks are
deterministic charges that measure the ring's sensitivity).

1. On two cores at once: benches/jitter_ring.sp (the ring loaded as in the top, at 2.0 GHz in BAND: a secant
   search of vint, the gains K_int, K_ictl, K_prop and K_sw there, then KICKS charge kicks into p1 and into the
   tail node t1 that give their ISFs, model/isf.py; folder ring), and in turn on the other core the same deck
   without the gains (its own search, then kicks from XQa1's collector to its emitter and voltage pulses in
   series with XQa1's base; folder ring_pair), sim/lf.sp (C_int, rp, C_p), benches/pfd.sp (the overlap of up and
   dn, the share of each reference period in which the pumps conduct into the filter) and
   benches/refbuf_noise.sp (the reference buffer's edge timing noise). Both ring runs and the noise deck run on
   the ring's probe (probe_cells: the ring cell with XQa1's collector, base and emitter brought out as ports, so
   that a kick or a noise input can sit in series with its base or across it; the cell's every other line as it
   is), written into the bench's folder from signoff's cells.
2. At the ring's 2.0 GHz vint: benches/jitter_noise.sp (.noise of the current the tails copy, of the swing
   reference's equivalent noise at the replica amplifier's output, of stage 1's own differential noise at
   the ring's balanced point, and of stage 1's pair and tail at the entries the kicks measured) and
   benches/pump_noise.sp (both pumps with up and dn on, at the trim's pc).
3. The budget (model/jitter.py): each source's density carried to the output's timing through the locked loop
   (model/loop_design.py's G with the values measured here), integrated from 10 kHz to 50 MHz. Prints rj_ps and
   the same by group and by the largest sources, and writes jitter_sources.txt and phase_noise.png.
   The sources and how each enters:
     ring         stage 1's own devices, each at the entry it enters by, on each of the five stages; for each,
                  its density S (from .noise at the balanced point, referred to its entry) weighted over the
                  cycle by its entry's ISF h_e and its modulation w (S(tau) = S w(tau)): <h_e^2 w> for the white
                  level (the least density from 10 MHz to 1 GHz), <h_e sqrt(w)>^2 for what lies above it:
                    the loads and bands: into p1 and p6 (a differential density S_d whose single-ended currents
                      sum to 4 S_d), p1's ISF, w = 1;
                    the pair's base-side resistances (rb, rbi, re and rbp, which ngspice's VBIC noise places
                      where re is): a voltage in series with XQa1's base, its ISF in rad/(V s), w = 1; twice
                      (XQb1 is XQa1 half a cycle later);
                    the pair's collector shot noise: a current from XQa1's collector to its emitter, w = XQa1's
                      collector current over the cycle over its value at the balanced point; twice;
                    the tail (XQt1, XRt1): a current into the tail node t1, t1's ISF, w = 1;
                    the pair's other generators (base shot and flicker, rc, rci, rs, the parasitic transistor's
                      currents): at the balanced point for the whole cycle through p1's ISF, as before.
     control      the current at ictl that the tails copy (the V-to-Is, the bias block, the top's vbcs load
     tail mirror  behind it; the ring's tail mirror), through K_ictl.
     swing        the swing reference's equivalent noise (the bias block's vrefsw, the replica amplifier and
                  half stage), through K_sw.
     pumps        cp_int into vint and cp_prop into vprop with up and dn on; they conduct into the filter only
                  for the pfd's overlap, the share d of the reference period: their white level (the least from
                  10 to 100 MHz, taken as flat past 1 / the overlap) by d, what lies above it (noise slower than
                  the overlap) by d^2 (model/jitter.py's gated).
     filter       rp's own noise into vprop, always.
     reference    refbuf's edge timing: its density below F_REF / 2, and what lies above folded down as a
                  white floor (each edge samples it).
   Not in it: the dividers, the pfd and the samplers' own noise; the entries of the pair's base current (its
   shot and flicker noise, from its internal base to its emitter), of its collector and substrate resistances and
   of the parasitic transistor (taken at the balanced point, above); the loads' pmos noise over the cycle (taken at
   the balanced point's level, w = 1); a tail's base noise that reaches the other tails through ictl (in the tail
   mirror, and again at t1); a bias device's correlation between its two paths (the bandgap and vbcs reach the ring
   through ictl and through vrefsw: each path is counted alone).

The trim's pc: the logic's own rule (model/calibration.py, which mirrors the RTL's trim and is tested against it):
the gain the logic reads, GAIN = 10 x 64 reference periods x K_int x the ladder's tap step (0.025 vdd; blocks/bias.sp)
as a whole number of tenths, then (4 + pc) = round(TRIM_NUM / GAIN) at TRIM_NUM's reset value, held to 0 .. 15 where
the logic holds it (TRIM_NUM / GAIN from 3.2 to 23.75) and a calibration failure beyond (docs: "The logic:
opphase_ctrl", the trim): a gain the logic would refuse leaves the bench without an operating point, and it stops.
"""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration, isf, jitter, loop_design, noise_sources, params as mparams, waves  # noqa: E402
from sim import blocks  # noqa: E402

ROOT = blocks.ROOT
# the band of 2.0 GHz at the typical corner, where the row holds: the band the logic's search chooses there (the
# model bench's calibration at typical, band 4, and the ring bench's tuning curves: 2.0 GHz in band 4 at vint
# 0.750 V, blocks/ring.sp's header, Bands); the search starts there, and the ring deck checks that it reaches
# 2.0 GHz inside the band's vint range
BAND = 4
VINT_START = 0.75
STAGES = 5
T_REF = 1 / loop_design.F_REF
WORKERS = 2
# kicks a cycle into each entry: p1 and the tail node t1 in the ring deck that measures the gains (folder ring),
# XQa1's collector to emitter and its base's series voltage in a second run of the deck beside it (ring_pair)
KICKS = {"p1": 24, "t1": 24, "ce": 16, "vb": 16}
# and, for the pair's entries, whose ISFs are narrow peaks where XQa1's input crosses balance, this many more in
# each of two windows of KICK_WINDOW cycles either side of its crossings (the deck's nkcw, nkbw, kwin)
KICKS_WINDOW = {"ce": 10, "vb": 10}
KICK_WINDOW = 0.075
# the two ring runs' kick windows at one frequency within this share (each search reaches 2.0 GHz within 0.05%)
SAME_POINT = 0.001
# the pumps' white level: their density's least from 10 to 100 MHz (the top of their analysis)
PUMP_WHITE = (1e7, 1e8)


def trim_pc(k_int, vdd):
    """pc as the logic's trim chooses it for the ring's gain k_int (Hz/V) over one ladder tap at the corner's vdd
    (model/calibration.py's rule, the RTL's); raises ParamError where the logic would fail its calibration."""
    try:
        gain, t = calibration.gain_from_slope(k_int, vdd)
    except calibration.CalibrationError as error:
        raise mparams.ParamError(str(error)) from None
    if t.cal_fail:
        raise mparams.ParamError(f"the ring's gain {k_int:.4g} Hz/V reads {gain} tenths a tap at vdd {vdd:.4g} V: "
                                 f"TRIM_NUM / gain = {t.quotient:.4g}, which the logic's trim refuses (cal_fail, "
                                 f"its reason: the {t.reason})")
    return t.pc


# the probe: the ring cell with stage 1's pair transistor XQa1 brought out (its collector, base and emitter, the tail
# node t1, as ports), so that the decks can put a kick or a noise input in series with its base, between its
# collector and emitter and into its tail node; every other line of the cell is the cell's own. The ring is a parent
# (blocks/ring.sp: ring_core and ring_replica joined at vpg): the probe is the ring with its cells' lines in place
# of their instances (one level, each cell's nodes on the ring's nets), so that the devices keep the paths the noise
# groups read (xr.xqa1, xr.xm1: model/noise_sources.py) and the decks' probes (xr.vpg) keep theirs.
PROBE_PORTS = ("qa1c", "qa1b", "t1")
PROBE_DEVICE = ("xqa1", "p6", "p0", "t1")
RING_FILE = ROOT / "blocks" / "ring.sp"


def _subckt(lines, name):
    """(port list, body lines) of the one subckt name (lower case) in lines, or None when it has none (a device of
    the kit's); raises ParamError for two of them or one with no .ends before the next subckt or the end."""
    starts = [k for k, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() == ".subckt"
              and len(ln.split()) > 1 and ln.split()[1].lower() == name]
    if not starts:
        return None
    if len(starts) > 1:
        raise mparams.ParamError(f"the cells have {len(starts)} {name} subckts, not one")
    a = starts[0]
    end = next((k for k in range(a + 1, len(lines)) if lines[k].split()[:1]
                and lines[k].split()[0].lower() in (".ends", ".subckt")), None)
    if end is None or lines[end].split()[0].lower() != ".ends":
        raise mparams.ParamError(f"the {name} subckt has no .ends before the next subckt")
    return [w.lower() for w in lines[a].split()[2:]], lines[a + 1:end]


def _element(line):
    """(name, node positions, subckt or device name or None) of an element line: X (its nodes every word before
    the first with '=', less the last, which is the subckt's or device's name), R, C, L, V, I (two nodes); None
    for a comment or a blank line. Raises ParamError for a continued line or another element, which the probe
    does not read."""
    words = line.split()
    if not words or words[0].startswith("*"):
        return None
    if line.lstrip().startswith("+"):
        raise mparams.ParamError("the ring has a continued line, which the probe does not read")
    kind = words[0][0].lower()
    if kind == "x":
        plain = next((k for k, w in enumerate(words) if "=" in w), len(words))
        if plain < 3:
            raise mparams.ParamError(f"the ring's {words[0]} has no nodes")
        return words[0], list(range(1, plain - 1)), words[plain - 1].lower()
    if kind in "rclvi" and len(words) > 3:
        return words[0], [1, 2], None
    raise mparams.ParamError(f"the ring has an element line '{line.strip()}' that the probe does not read")


def _flat_ring(ports, body, lines):
    """The ring's body with each instance of a subckt of lines (one level) replaced by that cell's lines, its ports
    on the instance's nets and its own nodes kept by name; raises ParamError where a cell's own node or an element's
    name is already the ring's or another cell's, or an instance's nets are not its cell's number of ports."""
    parsed = [(line, _element(line)) for line in body]
    cells = {el[2]: _subckt(lines, el[2]) for _, el in parsed if el and el[2]}
    cells = {name: cell for name, cell in cells.items() if cell is not None}
    nets = set(ports)
    names = set()
    for line, el in parsed:
        if el:
            words = line.split()
            nets.update(words[k].lower() for k in el[1])
            if el[2] not in cells:
                names.add(el[0].lower())
    out = []
    for line, el in parsed:
        if not el or el[2] not in cells:
            out.append(line)
            continue
        words = line.split()
        cports, cbody = cells[el[2]]
        actual = [words[k].lower() for k in el[1]]
        if len(actual) != len(cports):
            raise mparams.ParamError(f"the ring's {words[0]} has {len(actual)} nets, not {el[2]}'s "
                                     f"{len(cports)} ports")
        where = dict(zip(cports, actual))
        own = set()
        for cline in cbody:
            cel = _element(cline)
            if not cel:
                out.append(cline)
                continue
            cwords = cline.split()
            if cel[0].lower() in names:
                raise mparams.ParamError(f"{el[2]}'s element {cel[0]} is already the ring's or another cell's")
            names.add(cel[0].lower())
            for k in cel[1]:
                node = cwords[k].lower()
                if node in where:
                    cwords[k] = where[node]
                elif node in nets and node not in own:
                    raise mparams.ParamError(f"{el[2]}'s node {cwords[k]} is already a net of the ring or of "
                                             f"another cell")
                else:
                    own.add(node)
            out.append(" ".join(cwords))
        nets.update(own)
    return out


def probe_cells(text):
    """The cells text with the probe subckt ring_probe appended: the ring subckt (.subckt ring ... .ends) as it is,
    with the lines of the cells it instantiates (any subckt of the text) in place of their instances, and with
    XQa1's collector p6 and base p0 renamed qa1c and qa1b and the ports qa1c, qa1b and t1 appended. Raises
    ParamError when the text has no one ring subckt, its XQa1 is not one line from p6, p0 to t1 as the decks
    assume, a probe node's name is taken, or the ring or a cell has a line the probe does not read (a continued
    line, an element other than X, R, C, L, V and I) or a name that another's holds."""
    lines = text.splitlines()
    starts = [k for k, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
              and len(ln.split()) > 1 and ln.split()[1].lower() == "ring"]
    if len(starts) != 1:
        raise mparams.ParamError(f"the cells have {len(starts)} ring subckts, not one")
    a = starts[0]
    ends = [k for k in range(a + 1, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends"]
    if not ends:
        raise mparams.ParamError("the ring subckt has no .ends")
    body = lines[a + 1:ends[0]]
    if any(ln.split()[:1] and ln.split()[0].lower() == ".subckt" for ln in body):
        raise mparams.ParamError("the ring subckt has no .ends before the next subckt")
    if any(ln.lstrip().startswith("+") for ln in body):
        raise mparams.ParamError("the ring subckt has a continued line, which the probe does not read")
    head = lines[a].split()
    body = _flat_ring([w.lower() for w in head[2:]], body, lines)
    words = {w.lower() for ln in body for w in ln.split()[1:] if not ln.lstrip().startswith("*")}
    taken = [n for n in PROBE_PORTS[:2] if n in words]
    if taken:
        raise mparams.ParamError(f"the ring already has a node {', '.join(taken)}")
    hits = [k for k, ln in enumerate(body) if ln.split()[:1] and ln.split()[0].lower() == PROBE_DEVICE[0]]
    if len(hits) != 1:
        raise mparams.ParamError(f"the ring has {len(hits)} lines of {PROBE_DEVICE[0]}, not one")
    dev = body[hits[0]].split()
    if [w.lower() for w in dev[:4]] != list(PROBE_DEVICE):
        raise mparams.ParamError(f"the ring's {dev[0]} is '{body[hits[0]]}', not from p6, p0 to t1 (collector, "
                                 f"base, emitter) as the probe's decks assume")
    if "t1" not in words:
        raise mparams.ParamError("the ring has no tail node t1")
    body[hits[0]] = " ".join([dev[0], PROBE_PORTS[0], PROBE_PORTS[1]] + dev[3:])
    out = ["", "* ring_probe: the ring with XQa1's collector (qa1c), base (qa1b) and emitter (t1) as ports "
           "(sim/jitter_bench.py)", " ".join([head[0], "ring_probe"] + head[2:] + list(PROBE_PORTS))]
    return "\n".join(lines + out + body + [".ends ring_probe", ""])


def run(deck, folder, header, cells, want, params=None, log=print):
    figs, _, sec = blocks.run_bench(ROOT / deck, folder, header, cells, want, params=params)
    log(f"{Path(deck).name}: {sec:.0f} s wall, {blocks.cpu_seconds(folder):.0f} s CPU")
    return figs


def delivered(figs, pairs, rel=1e-3):
    """Raises ParamError unless each first kick's amount as delivered (the deck's trapezoid sum over its pulse)
    is the amount asked, within rel: pairs of (delivered, asked) figure names."""
    for got, asked in pairs:
        if not abs(figs[got] / figs[asked] - 1) <= rel:
            raise mparams.ParamError(f"the ring deck delivered {got} = {figs[got]:.4g}, not the {figs[asked]:.4g} "
                                     f"of {asked}")


def same_point(f_ring, f_pair, rel=SAME_POINT):
    """Raises ParamError unless the two ring runs' kick windows ran at one frequency within rel (their searches
    each reach 2.0 GHz within 0.05%; the kicks' ISFs are of one operating point)."""
    if not abs(f_pair / f_ring - 1) <= rel:
        raise mparams.ParamError(f"the ring's two runs kicked at {f_ring:.6g} and {f_pair:.6g} Hz, more than "
                                 f"{rel:.2%} apart")


def measure(folder, header, cells, vdd, log):
    """Run the decks; returns the dict the budget needs."""
    folder = Path(folder)
    ring_want = ["f_op_hz", "v2g_v", "kint_hz_per_v", "kictl_hz_per_a", "ictl_a", "kprop_hz_per_v", "ksw_hz_per_v",
                 "qkick_c", "qkick_meas_c", "qkick_t1_meas_c", "f_kick_hz"]
    pair_want = ["f_op_hz", "f_kick_hz", "qkick_c", "qkick_ce_meas_c", "phikick_vs", "phikick_meas_vs"]

    probe = folder / "cells_probe.spice"
    # signoff's cells (ring_core, ring_replica and the rest) and the ring that wires the two, which the decks
    # would include
    probe.write_text(probe_cells(Path(cells).read_text() + "\n" + RING_FILE.read_text()))

    def ring():
        return run("benches/jitter_ring.sp", folder / "ring", header, probe, ring_want,
                   params={"band": BAND, "vint0": VINT_START, "nkick": KICKS["p1"], "nkt": KICKS["t1"]}, log=log)

    def ring_pair():
        pair = run("benches/jitter_ring.sp", folder / "ring_pair", header, probe, pair_want,
                   params={"band": BAND, "vint0": VINT_START, "gains": 0, "nkick": 0, "nkc": KICKS["ce"],
                           "nkb": KICKS["vb"], "nkcw": KICKS_WINDOW["ce"], "nkbw": KICKS_WINDOW["vb"],
                           "kwin": KICK_WINDOW}, log=log)
        delivered(pair, (("qkick_ce_meas_c", "qkick_c"), ("phikick_meas_vs", "phikick_vs")))
        return pair

    def others():
        lf = run("sim/lf.sp", folder / "lf", header, cells, ["lf_cint_pf", "lf_rp_kohm", "lf_cp_pf"], log=log)
        pfd = run("benches/pfd.sp", folder / "pfd", header, cells, ["reset_delay_ps", "ref_up_ps", "fb_dn_ps"],
                  log=log)
        ref = run("benches/refbuf_noise.sp", folder / "refbuf_noise", header, cells, [], log=log)
        return lf, pfd, ref

    def pair_and_others():
        return ring_pair(), others()

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_ring, f_others = pool.submit(ring), pool.submit(pair_and_others)
        rfigs = f_ring.result()
        pfigs_ring, (lf, pfd, ref) = f_others.result()
    delivered(rfigs, (("qkick_meas_c", "qkick_c"), ("qkick_t1_meas_c", "qkick_c")))
    same_point(rfigs["f_kick_hz"], pfigs_ring["f_kick_hz"])
    v2g = rfigs["v2g_v"]
    pc = trim_pc(rfigs["kint_hz_per_v"], vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_noise = pool.submit(run, "benches/jitter_noise.sp", folder / "noise", header, probe, [],
                              {"vint0": v2g, "band": BAND}, log)
        f_pump = pool.submit(run, "benches/pump_noise.sp", folder / "pump_noise", header, cells,
                             ["iint_up_a", "iint_dn_a", "iprop_up_a", "iprop_dn_a"], {"vint0": v2g, "pc": pc}, log)
        nfigs, pfigs = f_noise.result(), f_pump.result()
    return {"ring": rfigs, "lf": mparams.lf_params(lf), "pfd": mparams.pfd_params(pfd), "ref": ref, "noise": nfigs,
            "pump": pfigs, "pc": pc, "folder": folder}


def white_and_slow(f, freq, dens, band):
    """(white, slow on f): a density's white level, its least within band (Hz), and what lies above it on the grid
    f (never negative)."""
    freq, dens = np.asarray(freq, float), np.asarray(dens, float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside):
        raise jitter.JitterError(f"a density has no point from {band[0]:g} to {band[1]:g} Hz for its white level")
    white = float(np.min(dens[inside]))
    return white, np.maximum(jitter.on_grid(f, freq, dens) - white, 0.0)


def budget(m):
    """The jitter budget (model/jitter.py's Budget) and what it was built from, from the measurements m."""
    r, lf, pump, folder = m["ring"], m["lf"], m["pump"], m["folder"]
    p = {"n": loop_design.N, "k_int": r["kint_hz_per_v"], "k_prop": r["kprop_hz_per_v"],
         "i_int": (pump["iint_up_a"] + pump["iint_dn_a"]) / 2, "i_prop": (pump["iprop_up_a"] + pump["iprop_dn_a"]) / 2,
         "r": lf["rp"], "c_int": lf["cint"], "c_p": lf["cp"]}
    for key, value in p.items():
        if not value > 0:
            raise mparams.ParamError(f"the loop's {key} is not positive ({value:.4g})")
    b = jitter.Budget(p)
    f = b.f
    shape = isf.summary(folder / "ring")
    info = {"p": p, "isf": shape}
    groups, op = noise_sources.ring_sources(folder / "noise")

    # The ring's own devices, each of stage 1's at the entry it enters by (noise_sources' groups), through that
    # entry's ISF over the cycle: white, <h^2 w> S_white; slow (the part above the white level), <h sqrt(w)>^2 S_slow;
    # on every stage. The loads' and the bands' (a differential density S_d at p1, p6, whose single-ended currents
    # into p1 and p6 sum to 4 S_d) through p1's ISF; the pair's base-side resistances through the ISF of a voltage
    # in series with XQa1's base and its collector shot noise through that of a current from its collector to its
    # emitter, weighted by XQa1's collector current over the cycle (w = Ic(tau) / Ic at the point of .noise), each
    # twice (XQb1 is XQa1's mirror image); the tail XQt1 and XRt1 through the tail node's ISF; the pair's other
    # generators at the balanced point through p1's ISF, as the whole stage was taken before.
    info["op"] = op
    pair = folder / "ring_pair"
    h_p1 = {"h2w_mean": shape["h_ms_rad2_per_c2"], "hw_mean": shape["h_mean_rad_per_c"]}
    info["entries"] = ent = {
        "t1": isf.entry_weights(folder / "ring", 1),
        "ce": isf.entry_weights(pair, 2, column="ic_a1", ref=op["ic_a1_a"]),
        "vb": isf.entry_weights(pair, 3),
    }
    rows = (("stages' loads and bands (p1)", "stage_load", 4.0, h_p1),
            ("stages' pair, rest at balance (p1)", "pair_rest", 4.0, h_p1),
            ("stages' pair, base resistances (vb)", "pair_vb", 2.0, ent["vb"]),
            ("stages' pair, collector shot (ce)", "pair_ce", 2.0, ent["ce"]),
            ("stages' tails (t1)", "tail", 1.0, ent["t1"]))
    info["ring_rows"] = []
    for name, gname, count, wts in rows:
        g = groups[gname]
        white, slow = white_and_slow(f, g.freq, g.total, (1e7, 1e9))
        b.add(name, "ring", "phase", jitter.ring_phase(f, count * wts["h2w_mean"], math.sqrt(count) * wts["hw_mean"],
                                                       white, slow, sources=STAGES))
        info["ring_rows"].append((name, gname))
    stage = groups["stage"]
    info["stage_white"] = float(np.min(stage.total[(stage.freq >= 1e7) & (stage.freq <= 1e9)]))

    # the current the tails copy (the V-to-Is, the bias block and the top's vbcs load behind it, the ring's tail
    # mirror), through K_ictl
    k_ictl = r["kictl_hz_per_a"]
    for gname, label in (("control", "control"), ("vbcs_load", "control"), ("tail_mirror", "tail mirror")):
        g = groups[gname]
        for part, dens in g.parts.items():
            b.add(f"{gname} {part}", label, "freq", k_ictl ** 2 * jitter.on_grid(f, g.freq, dens))
    # the swing: the bias block's swing reference, the replica amplifier and half stage, through K_sw
    k_sw = r["ksw_hz_per_v"]
    for gname in ("swing_ref", "swing_amp", "swing_half"):
        g = groups[gname]
        for part, dens in g.parts.items():
            b.add(f"{gname} {part}", "swing", "freq", k_sw ** 2 * jitter.on_grid(f, g.freq, dens))
    # the pumps, each conducting into the filter for the overlap of up and dn in every reference period; the
    # filter's rp always
    # the pumps conduct into the filter for the overlap of up and dn in every reference period (the duty d): their
    # white level (flat past 1 / the overlap) by d, what lies above it (slower than the overlap) by d^2
    # (jitter.gated); the filter's rp always
    duty = m["pfd"]["pfd_overlap"] / T_REF
    info["duty"] = duty
    pumps = noise_sources.pump_sources(folder / "pump_noise")
    for gname, kind in (("cp_int", "int_current"), ("cp_prop", "prop_current")):
        g = pumps[gname]
        for part, dens in g.parts.items():
            white, slow = white_and_slow(f, g.freq, dens, PUMP_WHITE)
            b.add(f"{gname} {part}", "pumps", kind, jitter.gated(white, slow, duty))
    g = pumps["lf"]
    for part, dens in g.parts.items():
        b.add(f"lf {part}", "filter", "prop_current", jitter.on_grid(f, g.freq, dens))
    # the reference buffer's edge timing: each edge samples it, so the density above F_REF / 2 folds down as a
    # white floor; below, its own density
    ref, _ = noise_sources.refbuf_sources(folder / "refbuf_noise")
    above = noise_sources.integral(ref.freq, ref.total, loop_design.F_REF / 2, ref.freq[-1])
    sigma = math.sqrt(noise_sources.integral(ref.freq, ref.total))
    info["ref_sigma"] = sigma
    b.add("refbuf", "reference", "ref_timing",
          jitter.on_grid(f, ref.freq, ref.total) + jitter.edge_density(math.sqrt(above)))
    return b, info


TITLE = "opphase phase noise by source, 2.0 GHz, typical, schematic (an estimate)"


def plot(path, f, groups, total, title=TITLE):
    """Phase noise at 2.0 GHz by group (L = S_phi / 2, dBc/Hz) against offset, and the total: groups maps a group
    to (its jitter in ps, its output timing density on f in s^2/Hz)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w0 = 2 * math.pi * loop_design.N * loop_design.F_REF
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for group, (rj, dens) in groups.items():
        ax.semilogx(f, 10 * np.log10(np.maximum(dens, 1e-300) * w0 ** 2 / 2), label=f"{group} ({rj:.2f} ps)")
    ax.semilogx(f, 10 * np.log10(total * w0 ** 2 / 2), "k", lw=2,
                label=f"total ({jitter.rj_ps(f, total):.2f} ps)")
    ax.set_xlabel("offset from 2.0 GHz (Hz)")
    ax.set_ylabel("L(f), dBc/Hz (estimate)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def replot(sources, path):
    """The plot again from a run's jitter_sources.txt (its header names the groups, its columns f_hz, each
    group's density and the total); raises ValueError on a garbled file."""
    lines = Path(sources).read_text().splitlines()
    if not lines or not lines[0].startswith("#") or "f_hz" not in lines[0]:
        raise ValueError(f"{sources}: no header naming f_hz and the groups")
    names = lines[0].split("f_hz", 1)[1].replace("tail mirror", "tail_mirror").split()
    data = np.loadtxt(sources, ndmin=2)
    if data.shape[1] != len(names) + 1 or names[-1] != "total" or len(data) < 10:
        raise ValueError(f"{sources}: its columns are not f_hz, the groups and the total")
    f = data[:, 0]
    groups = {n.replace("_", " "): (jitter.rj_ps(f, data[:, k + 1]), data[:, k + 1]) for k, n in enumerate(names[:-1])}
    plot(path, f, groups, data[:, -1])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", nargs=2, metavar=("SOURCES", "PNG"),
                    help="draw the plot again from a run's jitter_sources.txt, and run nothing")
    args = ap.parse_args(argv)
    if args.plot:
        try:
            replot(*args.plot)
        except (ValueError, OSError) as error:
            print(f"jitter: {error}", file=sys.stderr)
            return 1
        return 0
    t0 = time.monotonic()

    def log(msg):
        print(f"jitter: {msg}", flush=True)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/jitter/bench"))
        folder.mkdir(parents=True, exist_ok=True)
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise mparams.ParamError("SIGNOFF_VDD is unset: the corner's supply comes from signoff")
        vdd = float(text)
        _, header, cells = blocks.environment()
        m = measure(folder, header, cells, vdd, log)
        b, info = budget(m)
    except (blocks.BlockError, mparams.ParamError, jitter.JitterError, isf.IsfError, waves.WaveError, ValueError,
            OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    r, p = m["ring"], info["p"]
    print("jitter: an estimate from .noise at the operating point and the ring's impulse sensitivity from charge "
          "kicks, through the locked loop's transfer functions (not a simulated jitter)")
    print(f"op_ghz = {r['f_op_hz'] / 1e9:.6g}")
    print(f"op_vint_v = {r['v2g_v']:.5g}")
    print(f"op_band = {BAND}")
    print(f"op_pc = {m['pc']}")
    for key, unit, scale in (("k_int", "mhz_per_v", 1e-6), ("k_prop", "mhz_per_v", 1e-6), ("i_int", "ua", 1e6),
                             ("i_prop", "ua", 1e6)):
        print(f"loop_{key}_{unit} = {p[key] * scale:.5g}")
    print(f"loop_bw_mhz = {loop_design.response(p)[0] / 1e6:.4g}")
    print(f"kictl_ghz_per_ma = {r['kictl_hz_per_a'] * 1e-12:.5g}")
    print(f"ksw_ghz_per_v = {r['ksw_hz_per_v'] * 1e-9:.5g}")
    for name, value in info["isf"].items():
        print(f"isf_{name} = {value:.5g}")
    print(f"stage_white_pa_rthz = {math.sqrt(info['stage_white']) * 1e12:.4g}")
    for ename, unit in (("t1", "rad_per_c"), ("ce", "rad_per_c"), ("vb", "rad_per_vs")):
        e = info["entries"][ename]
        print(f"isf_{ename}_nkick = {e['nkick']}")
        print(f"isf_{ename}_h_ms_{unit.replace('per', 'sq_per')} = {e['h_ms']:.5g}")
        print(f"isf_{ename}_h_mean_{unit} = {e['h_mean']:.5g}")
        print(f"isf_{ename}_h2w_mean_{unit.replace('per', 'sq_per')} = {e['h2w_mean']:.5g}")
        print(f"isf_{ename}_hw_mean_{unit} = {e['hw_mean']:.5g}")
        print(f"isf_{ename}_w_mean = {e['w_mean']:.5g}")
    print(f"op_ic_a1_ua = {info['op']['ic_a1_a'] * 1e6:.5g}")
    rj_rows = {name: rj for name, _, rj in b.by_source()}
    for name, gname in info["ring_rows"]:
        print(f"ring_{gname}_rj_ps = {rj_rows[name]:.4g}")
    print(f"op_ictl_ua = {info['op']['ictl_a'] * 1e6:.5g}")
    print(f"pump_duty_pct = {info['duty'] * 100:.4g}")
    print(f"refbuf_sigma_fs = {info['ref_sigma'] * 1e15:.4g}")
    print("largest sources (ps, an estimate):")
    for name, group, rj in b.by_source()[:10]:
        print(f"  {group:9s} {name:28s} {rj:7.3f}")
    groups = b.by_group()
    for group, (rj, _) in groups.items():
        print(f"{group.replace(' ', '_')}_rj_ps = {rj:.4g}")
    rows = np.column_stack([b.f] + [d for _, d in groups.values()] + [b.total()])
    np.savetxt(folder / "jitter_sources.txt", rows,
               header="the output's timing density (s^2/Hz), an estimate, by group: f_hz "
                      + " ".join(g.replace(" ", "_") for g in groups) + " total")
    try:
        plot(folder / "phase_noise.png", b.f, groups, b.total())
    except (ImportError, OSError) as error:
        print(f"jitter: the plot: {error}", file=sys.stderr)
        return 1
    print(f"time_min = {(time.monotonic() - t0) / 60:.3g}")
    print(f"rj_ps = {b.rj_ps():.4g}")
    return 0


if __name__ == "__main__":
    code = main()
    # the simulator's CPU time of the whole bench, for the README's table of the benches' time
    print(f"sim_cpu_s = {blocks.children_cpu_s():.1f}")
    sys.exit(code)
