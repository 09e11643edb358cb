"""The band rows on the ring bench at a corner of signoff/bands.toml: the ring bench's deck without its gain windows.

The ring bench (benches/ring.sp) runs every band at vint 0.30 and 0.90 V (windows 0 to 15), then the band of
2.0 GHz at five more points for its gains (windows 16 to 20), which the loop model needs and the band rows do
not. This command runs the deck once with gains = 0, which stops its transient after window 15: the same circuit,
loads, start and timeline up to there, so the sixteen points are those of a whole run, for about 57% of its time.
benches/ring_post.py --bands then gives the band rows' figures from its table.

Prints: ring_failed_points, ring_settle_drift_pct (the deck's), the post's lines (fmin_ghz, fmax_ghz,
overlap_pct, kint_bK_mhz_v and its table) and sim_cpu_s (the simulator's CPU, for the README's times); writes the
tuning curves' plot (ring/ring_tuning.png). A deck that fails, a point it could not time or a table the post
refuses ends it with exit 1.

Usage (a command bench of signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST):
python3 sim/ring_bands.py
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import blocks  # noqa: E402

DECK = blocks.ROOT / "benches" / "ring.sp"
WANT = ["ring_failed_points", "ring_settle_drift_pct"]


def measure(folder, header, cells, run_bench=blocks.run_bench):
    """The lines to print of one corner's run in folder/ring; raises BlockError on a failed run or table."""
    run = Path(folder) / "ring"
    figs, _, _ = run_bench(DECK, run, header, cells, want=WANT, params={"gains": 0})
    if figs["ring_failed_points"] != 0:
        raise blocks.BlockError(f"ring bench: {figs['ring_failed_points']:g} points had no whole periods to time")
    post = blocks.script("benches/ring_post.py")
    try:
        lines, cv = post.band_figures(run)
        post.plot(cv, run / "ring_tuning.png", None, os.environ.get("SIGNOFF_CORNER", ""))
    except post.tuning.TuningError as error:
        raise blocks.BlockError(f"ring bench: {error}") from None
    return [f"ring_failed_points = {figs['ring_failed_points']:g}",
            f"ring_settle_drift_pct = {figs['ring_settle_drift_pct']:.5g}"] + lines


def main():
    try:
        folder, header, cells = blocks.environment()
        lines = measure(folder, header, cells)
    except (blocks.BlockError, OSError) as error:
        print(f"ring_bands: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"sim_cpu_s = {blocks.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
