"""Copy the plots that the benches' scripts drew in their last typical-corner runs into docs/img.

Each PNG is drawn from a simulation by the bench's own post script (benches/*_post.py) in its run folder; this
only copies the newest one of each name, from `signoff run` (build/signoff/opphase/spec/BENCH/typ) or
`signoff sim` (build/signoff/opphase.sim.BENCH/spec/BENCH/typ), and says which. A plot that no run has drawn
is reported and makes the exit status non-zero.
"""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# each plot: (the bench, its place inside that bench's run folder). The tuning curves are drawn in the ring bench
# run that the model bench makes for its tuning curves (sim/model_bench.py, band_figures), or by the ring bench
# itself (make ring); the model's cold start is drawn by docs/plot_coldstart.py from the model bench's waveforms.
# The loop bench's pieces are drawn by sim/loop_bench.py (benches/loop_post.py's plot, each lock window shaded)
PLOTS = {"ring_tuning.png": [("model", "blocks/ring/ring_tuning.png"), ("ring", "ring_tuning.png")],
         "loop_piece_a.png": [("loop", "loop_A.png")], "loop_piece_b.png": [("loop", "loop_B.png")],
         "loop_piece_c.png": [("loop", "loop_C.png")]}


def main():
    out = ROOT / "docs/img"
    out.mkdir(parents=True, exist_ok=True)
    missing = 0
    for name, places in PLOTS.items():
        found = [p for bench, inner in places
                 for p in (ROOT / f"build/signoff/opphase/spec/{bench}/typ/{inner}",
                           ROOT / f"build/signoff/opphase.sim.{bench}/spec/{bench}/typ/{inner}") if p.is_file()]
        if not found:
            print(f"{name}: no run of bench {' or '.join(b for b, _ in places)} at typ has drawn it")
            missing += 1
            continue
        newest = max(found, key=lambda p: p.stat().st_mtime)
        shutil.copyfile(newest, out / name)
        print(f"{name}: from {newest.relative_to(ROOT)}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
