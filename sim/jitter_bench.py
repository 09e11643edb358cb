"""Command of the bench `jitter`: the locked loop's random jitter at its operating point, an estimate from the
ring's impulse sensitivity and the devices' .noise through the locked loop's transfer functions.

Run by signoff (`signoff sim signoff/opphase.toml jitter --corner typ`) from the project's root, with the corner's
header and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR. Every figure it prints is an
estimate: ngspice's devices are silent in transient, so no transient here has random jitter (its kicks are
deterministic charges that measure the ring's sensitivity).

1. On two cores at once: benches/jitter_ring.sp (the ring loaded as in the top, at 2.0 GHz in BAND: a secant
   search of vint, the gains K_int, K_ictl, K_prop and K_sw there, then charge kicks into p1 that give its ISF,
   model/isf.py), and in turn on the other core sim/lf.sp (C_int, rp, C_p), benches/pfd.sp (the overlap of up and
   dn, the share of each reference period in which the pumps conduct into the filter) and
   benches/refbuf_noise.sp (the reference buffer's edge timing noise).
2. At the ring's 2.0 GHz vint: benches/jitter_noise.sp (.noise of the current the tails copy, of the swing
   reference's equivalent noise at the replica amplifier's output, and of stage 1's own differential noise at
   the ring's balanced point) and benches/pump_noise.sp (both pumps with up and dn on, at the trim's pc).
3. The budget (model/jitter.py): each source's density carried to the output's timing through the locked loop
   (model/loop_design.py's G with the values measured here), integrated from 10 kHz to 50 MHz. Prints rj_ps and
   the same by group and by the largest sources, and writes jitter_sources.txt and phase_noise.png.
   The sources and how each enters:
     ring         stage 1's own devices at the balanced point (a differential density S_d across p1, p6; the
                  single-ended currents into p1 and p6 sum to 4 S_d), on each of the five stages, through p1's
                  ISF: <h^2> for the white level (the least density from 10 MHz to 1 GHz), <h>^2 for what lies
                  above it (flicker). The balanced point's noise is taken for the whole cycle.
     control      the current at ictl that the tails copy (the V-to-Is, the bias block, the top's vbcs load
     tail mirror  behind it; the ring's tail mirror), through K_ictl.
     swing        the swing reference's equivalent noise (the bias block's vrefsw, the replica amplifier and
                  half stage), through K_sw.
     pumps        cp_int into vint and cp_prop into vprop with up and dn on, times the pfd's overlap over the
                  reference period (they conduct into the filter only then).
     filter       rp's own noise into vprop, always.
     reference    refbuf's edge timing: its density below F_REF / 2, and what lies above folded down as a
                  white floor (each edge samples it).
   Not in it: the dividers, the pfd and the samplers' own noise; the stages' tails (common mode at the balanced
   point); a bias device's correlation between its two paths (the bandgap and vbcs reach the ring through ictl
   and through vrefsw: each path is counted alone).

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
# 0.629 V, "Ring" header); the ring deck checks that its search reaches 2.0 GHz inside the band's vint range
BAND = 4
VINT_START = 0.6
STAGES = 5
T_REF = 1 / loop_design.F_REF
WORKERS = 2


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


def run(deck, folder, header, cells, want, params=None, log=print):
    figs, _, sec = blocks.run_bench(ROOT / deck, folder, header, cells, want, params=params)
    log(f"{Path(deck).name}: {sec:.0f} s wall, {blocks.cpu_seconds(folder):.0f} s CPU")
    return figs


def measure(folder, header, cells, vdd, log):
    """Run the decks; returns the dict the budget needs."""
    folder = Path(folder)
    ring_want = ["f_op_hz", "v2g_v", "kint_hz_per_v", "kictl_hz_per_a", "ictl_a", "kprop_hz_per_v", "ksw_hz_per_v"]

    def ring():
        return run("benches/jitter_ring.sp", folder / "ring", header, cells, ring_want,
                   params={"band": BAND, "vint0": VINT_START}, log=log)

    def others():
        lf = run("sim/lf.sp", folder / "lf", header, cells, ["lf_cint_pf", "lf_rp_kohm", "lf_cp_pf"], log=log)
        pfd = run("benches/pfd.sp", folder / "pfd", header, cells, ["reset_delay_ps", "ref_up_ps", "fb_dn_ps"],
                  log=log)
        ref = run("benches/refbuf_noise.sp", folder / "refbuf_noise", header, cells, [], log=log)
        return lf, pfd, ref

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_ring, f_others = pool.submit(ring), pool.submit(others)
        rfigs = f_ring.result()
        lf, pfd, ref = f_others.result()
    v2g = rfigs["v2g_v"]
    pc = trim_pc(rfigs["kint_hz_per_v"], vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_noise = pool.submit(run, "benches/jitter_noise.sp", folder / "noise", header, cells, [],
                              {"vint0": v2g, "band": BAND}, log)
        f_pump = pool.submit(run, "benches/pump_noise.sp", folder / "pump_noise", header, cells,
                             ["iint_up_a", "iint_dn_a", "iprop_up_a", "iprop_dn_a"], {"vint0": v2g, "pc": pc}, log)
        nfigs, pfigs = f_noise.result(), f_pump.result()
    return {"ring": rfigs, "lf": mparams.lf_params(lf), "pfd": mparams.pfd_params(pfd), "ref": ref, "noise": nfigs,
            "pump": pfigs, "pc": pc, "folder": folder}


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
    info["op"] = op

    # The ring's own devices. Stage 1's noise at the balanced point (noise_sources' stage group) is the density of a
    # differential current across p1, p6: a device's current into p1 alone reads a quarter of its own density
    # there, so the single-ended currents into p1 and p6 sum to 4 S_d. Each goes through p1's (or p6's, half a
    # period later) ISF: white, <h^2> 4 S_d; slow (the part above the white level), <h>^2 4 S_d. On every stage.
    stage = groups["stage"]
    white = float(np.min(stage.total[(stage.freq >= 1e7) & (stage.freq <= 1e9)]))
    s_d = jitter.on_grid(f, stage.freq, stage.total)
    b.add("stages' own devices", "ring", "phase",
          jitter.ring_phase(f, 4 * shape["h_ms_rad2_per_c2"], 2 * shape["h_mean_rad_per_c"], white,
                            np.maximum(s_d - white, 0.0), sources=STAGES))
    info["stage_white"] = white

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
    duty = m["pfd"]["pfd_overlap"] / T_REF
    info["duty"] = duty
    pumps = noise_sources.pump_sources(folder / "pump_noise")
    for gname, kind, scale in (("cp_int", "int_current", duty), ("cp_prop", "prop_current", duty),
                               ("lf", "prop_current", 1.0)):
        g = pumps[gname]
        for part, dens in g.parts.items():
            b.add(f"{gname} {part}", "pumps" if gname != "lf" else "filter", kind,
                  scale * jitter.on_grid(f, g.freq, dens))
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
