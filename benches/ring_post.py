"""Figures of the ring bench from the tables its deck (benches/ring.sp) wrote in the run folder.

ring_table.txt (band vint_v freq_ghz power_mw): every band at vint 0.30 and 0.90 V, and the band of 2.0 GHz
also at v2g -+ 0.05 V, with the power of ring and both V-to-Is from both supplies at each point.
ring_prop.txt (band vint_v dvprop_v freq_ghz): vprop - vcm at -0.1 and +0.1 V, at that band and v2g.
The deck's v2g is its estimate of the crossing from the band's two end points; the post's vint_2g_v is the
crossing of the band's curve through all its points.
Prints, as `name = number`: fmin_ghz, fmax_ghz, overlap_pct (the specification's band rows), kint_bK_mhz_v
(each band's mean gain over vint 0.30 .. 0.90 V), band_2g and vint_2g_v (the band and vint of 2.0 GHz, the
crossing nearest vint 0.6 V), kint_2g_mhz_v (the gain at that crossing, from the points either side of it),
kprop_mhz_v, and power_mw at 2.0 GHz (interpolated along the band of 2.0 GHz; if no band holds it, at the
point of the table nearest 2.0 GHz). Writes ring_tuning.png, the eight curves
(under 100 kB).
Every band's frequency must rise with vint (the deck's bands are read at their ends). A missing, garbled or
short table, a falling curve or a missing plot ends it with a non-zero exit and no figure; so does a table
without the rows its figures need: a band without its points at 0.30 and 0.90 V, or the band of the
proportional sweep (the deck's band of 2.0 GHz) without a point either side of the sweep's vint between those
ends (the deck's v2g -+ 0.05 V), or a crossing of 2.0 GHz in another band than the sweep's.

With --bands, for the deck run without its gain windows (gains = 0: sim/ring_bands.py), it reads ring_table.txt
alone, which then holds every band's points at 0.30 and 0.90 V and nothing else, and prints the band rows'
figures (fmin_ghz, fmax_ghz, overlap_pct, kint_bK_mhz_v) and the plot; the same checks fail it.

Usage: python3 benches/ring_post.py [--bands] [RUN_DIR]; by default $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import tuning  # noqa: E402

TARGET_GHZ = 2.0
V_CENTRE = 0.6
VINT_ENDS = (0.30, 0.90)         # every band's first and last point (the deck's runs 0 to 3)
VINT_TOL = 1e-3                  # the deck prints vint to 1 mV or finer
PNG_MAX_BYTES = 100_000


def plot(cv, path, crossing, corner):
    """The eight tuning curves as a small PNG; raises if it is not written or too large."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for band in sorted(cv):
        v, f = cv[band]
        ax.plot(v, f, marker="o", ms=3, label=f"band {band}")
    ax.axhline(TARGET_GHZ, color="0.6", lw=0.8, ls="--")
    if crossing:
        ax.plot([crossing[1]], [TARGET_GHZ], "k+", ms=10)
    ax.set_xlabel("vint (V)")
    ax.set_ylabel("frequency (GHz)")
    where = f", {corner} corner" if corner else ""
    ax.set_title(f"ring tuning curves{where} (schematic, ring bench)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise tuning.TuningError(f"{path}: not written")
    if path.stat().st_size > PNG_MAX_BYTES:
        raise tuning.TuningError(f"{path}: {path.stat().st_size} bytes, more than {PNG_MAX_BYTES}")


def check_ends(cv):
    """Raise unless every band has its points at the ends of vint's range."""
    for k in sorted(cv):
        v, _ = cv[k]
        if abs(v[0] - VINT_ENDS[0]) > VINT_TOL or abs(v[-1] - VINT_ENDS[1]) > VINT_TOL:
            raise tuning.TuningError(f"band {k}: its points run from {v[0]:.4g} to {v[-1]:.4g} V, not from "
                                     f"{VINT_ENDS[0]} to {VINT_ENDS[1]} V")


def check_rows(cv, band, vint):
    """Raise unless every band has its points at the ends of vint's range and the band of the proportional
    sweep has a point between the ends on either side of the sweep's vint."""
    check_ends(cv)
    if band not in cv:
        raise tuning.TuningError(f"the proportional sweep's band {band} is not in ring_table.txt")
    v, _ = cv[band]
    inner = v[(v > VINT_ENDS[0] + VINT_TOL) & (v < VINT_ENDS[1] - VINT_TOL)]
    if not (np.any(inner < vint) and np.any(inner > vint)):
        raise tuning.TuningError(f"band {band}: ring_table.txt lacks the points of the band of {TARGET_GHZ} GHz "
                                 f"either side of vint {vint:.4g} V (it has {', '.join(f'{x:.4g}' for x in v)} V)")


def read_curves(run):
    """(rows, curves) of ring_table.txt in one run folder, every band rising with vint."""
    rows = tuning.read_table(Path(run) / "ring_table.txt", ["band", "vint_v", "freq_ghz", "power_mw"])
    cv = tuning.curves(rows)
    tuning.check_rising(cv)
    return rows, cv


def band_lines(cv):
    """The band rows' lines of a run's curves: each band's ends and mean gain, the pair that overlaps least,
    fmin_ghz, fmax_ghz, overlap_pct and kint_bK_mhz_v."""
    out = ["band   f(0.3 V)  f(0.9 V) GHz  mean gain MHz/V"]
    for band in sorted(cv):
        v, f = cv[band]
        out.append(f"{band:4d}   {f[0]:8.4f}  {f[-1]:8.4f}      {tuning.mean_gain(cv, band) * 1e3:7.1f}")
    least, pair = tuning.least_overlap(cv)
    out.append(f"least overlap between bands {pair[0]} and {pair[1]}")
    out.append(f"fmin_ghz = {tuning.f_min(cv):.5g}")
    out.append(f"fmax_ghz = {tuning.f_max(cv):.5g}")
    out.append(f"overlap_pct = {least:.4g}")
    for band in sorted(cv):
        out.append(f"kint_b{band}_mhz_v = {tuning.mean_gain(cv, band) * 1e3:.5g}")
    return out


def band_figures(run):
    """(lines to print, curves) of a run without its gain windows: ring_table.txt's sixteen points alone (every
    band at 0.30 and 0.90 V, nothing between); raises TuningError on any bad input, or on other points."""
    _, cv = read_curves(run)
    check_ends(cv)
    extra = [k for k in sorted(cv) if len(cv[k][0]) != 2]
    if extra:
        raise tuning.TuningError(f"band {extra[0]}: points between 0.30 and 0.90 V in a run without its gain "
                                 "windows (a whole run's table: read it without --bands)")
    return band_lines(cv), cv


def figures(run):
    """(lines to print, curves, crossing) of one run folder; raises TuningError on any bad input."""
    run = Path(run)
    rows, cv = read_curves(run)
    prop = tuning.read_table(run / "ring_prop.txt", ["band", "vint_v", "dvprop_v", "freq_ghz"])
    kprop = tuning.prop_gain(prop)
    check_rows(cv, int(prop[0, 0]), float(prop[0, 1]))

    out = band_lines(cv)
    cross = tuning.crossing(cv, TARGET_GHZ, V_CENTRE)
    prop_band = int(prop[0, 0])
    if cross is None:
        out.append(f"no band holds {TARGET_GHZ} GHz over the vint range")
    else:
        if cross[0] != prop_band:
            raise tuning.TuningError(f"{TARGET_GHZ} GHz lies in band {cross[0]} (vint {cross[1]:.4g} V), but the "
                                     f"deck's points of the band of {TARGET_GHZ} GHz are in band {prop_band}")
        out.append(f"band_2g = {cross[0]}")
        out.append(f"vint_2g_v = {cross[1]:.4g}")
        out.append(f"kint_2g_mhz_v = {tuning.gain(cv, cross[0], cross[1]) * 1e3:.5g}")
    out.append(f"proportional sweep at band {prop_band}, vint {prop[0, 1]:.4g} V")
    out.append(f"kprop_mhz_v = {kprop * 1e3:.5g}")
    if cross is not None:
        sel = rows[rows[:, 0] == cross[0]]
        sel = sel[np.argsort(sel[:, 1])]
        power = float(np.interp(cross[1], sel[:, 1], sel[:, 3]))
        out.append(f"power at band {cross[0]}, vint {cross[1]:.4g} V ({TARGET_GHZ} GHz)")
    else:
        near = rows[np.argmin(np.abs(rows[:, 2] - TARGET_GHZ))]
        power = float(near[3])
        out.append(f"power at band {int(near[0])}, vint {near[1]:.3g} V, {near[2]:.4g} GHz")
    out.append(f"power_mw = {power:.4g}")
    return out, cv, cross


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    bands = "--bands" in argv
    argv = [a for a in argv if a != "--bands"]
    run = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bands:
            (out, cv), cross = band_figures(run), None
        else:
            out, cv, cross = figures(run)
        plot(cv, run / "ring_tuning.png", cross, os.environ.get("SIGNOFF_CORNER", ""))
    except tuning.TuningError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
