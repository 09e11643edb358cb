"""The mpd bench's reading: the MPD's frequency over 32 reference cycles against p0's edge-timed frequency.

The deck (benches/mpd.sp) writes into its run folder:
  mpd_codes.txt  time and q0 .. q9, sampled 5 ns after each of 33 reference rising edges (32 cycles);
  mpd_p0.txt     time, p0 and p5 of the ring over the same window.
The codes are decoded with model/mpd.py into a frequency, f = (N*M + acc/10) / (M * T_ref); p0's rising
differential crossings (p0 - p5 through zero) from the first sample time to the last give the edge-timed
frequency. Prints freq_err_mhz (their absolute difference), mpd_freq_mhz, edge_freq_mhz and bubbles.
The row is taken at a 1% offset from N * f_ref = 2.0 GHz (the bench holds the ring within 0.05% of 2.02 GHz):
a run whose edge-timed frequency is more than OFFSET_TOL (1 MHz) from 2.02 or 1.98 GHz is refused.

Usage: python3 benches/mpd_post.py [RUN_DIR [VDD]]; by default $SIGNOFF_DIR and $SIGNOFF_VDD.
Any missing, garbled or short input ends it with a non-zero exit and no figure.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import mpd, waves  # noqa: E402

CYCLES = 32
F_CENTRE = mpd.N / mpd.T_REF     # N * f_ref, 2.0 GHz
OFFSET = 0.01 * F_CENTRE         # the row's 1% offset, either way
OFFSET_TOL = 1e6                 # the bench's search holds the ring within 0.05% of the offset: 1 MHz


def measure(run, vdd):
    """The figures of one run folder, as {name: value}."""
    run = Path(run)
    times, codes = mpd.read_codes(run / "mpd_codes.txt", vdd)
    if len(codes) != CYCLES + 1:
        raise mpd.MpdError(f"{run}: {len(codes)} codes, not {CYCLES + 1} ({CYCLES} reference cycles)")
    phases, bubbles = mpd.decode_all(codes)
    f_mpd = mpd.frequency(phases)

    wave = waves.read(run / "mpd_p0.txt")
    if "v(p0)" not in wave or "v(p5)" not in wave:
        raise waves.WaveError(f"{run}: mpd_p0.txt has no v(p0) and v(p5)")
    t = wave["time"]
    if t[0] > times[0] or t[-1] < times[-1]:
        raise waves.WaveError(f"{run}: p0's waveform does not cover the codes' window")
    edges = waves.crossings(t, wave["v(p0)"] - wave["v(p5)"], 0.0, "rise")
    edges = edges[(edges >= times[0]) & (edges <= times[-1])]
    f_edge = waves.frequency(edges)
    if abs(abs(f_edge - F_CENTRE) - OFFSET) > OFFSET_TOL:
        raise mpd.MpdError(f"{run}: the ring ran at {f_edge / 1e6:.2f} MHz, not within {OFFSET_TOL / 1e6:g} MHz "
                           f"of a 1% offset from {F_CENTRE / 1e6:g} MHz")
    return {"freq_err_mhz": abs(f_mpd - f_edge) / 1e6, "mpd_freq_mhz": f_mpd / 1e6,
            "edge_freq_mhz": f_edge / 1e6, "bubbles": bubbles}


def main(argv):
    run = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vdd = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        print("mpd_post: give RUN_DIR and VDD, or set SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        figures = measure(run, float(vdd))
    except ValueError as error:
        print(f"mpd_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
