"""The bias bench's power-up figures, from the table its deck (benches/bias.sp) wrote in the run folder.

powerup.txt is ngspice's wrdata of the power-up transient: for each column a (time, value) pair, in the order of
COLUMNS: the ring's p0 - p5, then the bias nodes and currents, the ring's ictl and vpg. powerup_meta.txt holds the
run's end (a line "tstop SECONDS"). Both supplies ramp from 0 V at t = 0, so every time here is from the ramp.
Prints, as `name = number`:
  powerup_ns    the last time a period of p0 - p5 (between two rising zero crossings) runs outside 0.1% of the
                settled frequency, the mean over the run's last SETTLE_NS
  pu_freq_ghz   that settled frequency
  pu_drift_ppm  the mean frequency over the SETTLE_NS before the settled window, against the settled one (ppm):
                what is left of the start at the run's end
  pu_NAME_ns    for each node and current of COLUMNS after the ring: the end of the last 1 ns window (windows from
                t = 0 on) whose mean lies outside 0.1% of the node's own mean over the run's last SETTLE_NS (the ring's
                switching ripples the nodes by up to 1.6% peak to peak within a period, so a node is read over 1 ns);
                a node still moving by more than 0.1% within that last window reads the run's end (110 ns): not
                settled within the run
A missing, garbled or short table (its last time short of tstop by more than a step), a missing column, fewer than
MIN_PERIODS periods, or a frequency that is not settled at the run's end (a period of the settled window outside
0.1% of it, or the drift past 0.1%) ends it with a non-zero exit and no figure.

Usage: python3 benches/bias_post.py [RUN_DIR]; by default $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["ring", "vbcs", "vrefsw", "vcm", "vbg", "itail", "iring", "iv2i", "iint", "iprop", "ictl", "vpg"]
TOL = 1e-3                 # 0.1%
SETTLE_NS = 10.0           # the settled window at the run's end
WINDOW_NS = 1.0            # a node's averaging window
MIN_PERIODS = 20
STEP_S = 10e-12            # the deck's largest time step


class PowerupError(Exception):
    pass


def read(folder):
    """(time, {column: values}, tstop) from powerup.txt and powerup_meta.txt; raises PowerupError."""
    folder = Path(folder)
    table, meta = folder / "powerup.txt", folder / "powerup_meta.txt"
    for f in (table, meta):
        if not f.is_file() or f.stat().st_size == 0:
            raise PowerupError(f"{f}: missing or empty")
    tstop = None
    for line in meta.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == "tstop":
            try:
                tstop = float(parts[1])
            except ValueError:
                raise PowerupError(f"{meta}: garbled line {line!r}") from None
    if tstop is None or not tstop > 0:
        raise PowerupError(f"{meta}: no positive tstop")
    try:
        data = np.loadtxt(table, ndmin=2)
    except ValueError as e:
        raise PowerupError(f"{table}: garbled ({e})") from None
    if data.shape[1] != 2 * len(COLUMNS):
        raise PowerupError(f"{table}: {data.shape[1]} columns, not {2 * len(COLUMNS)} (time and value for "
                           f"{', '.join(COLUMNS)})")
    if not np.all(np.isfinite(data)):
        raise PowerupError(f"{table}: a value that is not a number")
    t = data[:, 0]
    for k in range(1, len(COLUMNS)):
        if not np.array_equal(data[:, 2 * k], t):
            raise PowerupError(f"{table}: column {COLUMNS[k]} has other times than the first")
    if np.any(np.diff(t) <= 0):
        raise PowerupError(f"{table}: times do not rise")
    if t[-1] < tstop - STEP_S:
        raise PowerupError(f"{table}: ends at {t[-1]*1e9:.3f} ns, short of the run's {tstop*1e9:.3f} ns")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}, tstop


def crossings(t, x):
    """Times of the rising zero crossings of x, interpolated linearly."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def ring_figures(t, x, tend):
    """(powerup_ns, settled frequency Hz, drift ppm) of the ring's difference x(t); raises PowerupError."""
    tc = crossings(t, x)
    if len(tc) < MIN_PERIODS + 1:
        raise PowerupError(f"{len(tc)} rising crossings of the ring, fewer than {MIN_PERIODS + 1}")
    f = 1 / np.diff(tc)
    tm = tc[1:]                                   # each period is placed at its end
    settled = tm > tend - SETTLE_NS * 1e-9
    before = (tm > tend - 2 * SETTLE_NS * 1e-9) & ~settled
    if settled.sum() < 3 or before.sum() < 3:
        raise PowerupError("too few whole periods in the last two settled windows")
    fs = f[settled].mean()
    if np.any(np.abs(f[settled] / fs - 1) > TOL):
        raise PowerupError("the ring's frequency is not settled within 0.1% over the run's last "
                           f"{SETTLE_NS:g} ns")
    drift = (f[before].mean() / fs - 1) * 1e6
    if abs(drift) > TOL * 1e6:
        raise PowerupError(f"the ring's frequency drifts by {drift:.0f} ppm into its settled window")
    bad = np.where(np.abs(f / fs - 1) > TOL)[0]
    tpu = tm[bad[-1]] if len(bad) else tm[0]
    return tpu * 1e9, fs, drift


def node_settle_ns(t, y, tend):
    """End (ns) of the last WINDOW_NS window from t = 0 whose mean of y is outside TOL of y's mean over the last
    SETTLE_NS; 0 if none is."""
    final = np.mean(y[t > tend - SETTLE_NS * 1e-9])
    if final == 0:
        raise PowerupError("a node whose settled value is 0")
    w = WINDOW_NS * 1e-9
    nwin = int(np.floor(tend / w + 1e-9))
    last = 0.0
    for k in range(nwin):
        m = (t >= k * w) & (t < (k + 1) * w)
        if not m.any():
            continue
        if abs(np.mean(y[m]) / final - 1) > TOL:
            last = (k + 1) * WINDOW_NS
    return last


def figures(folder):
    t, cols, tstop = read(folder)
    tend = t[-1]
    tpu, fs, drift = ring_figures(t, cols["ring"], tend)
    out = {"powerup_ns": tpu, "pu_freq_ghz": fs / 1e9, "pu_drift_ppm": drift}
    for name in COLUMNS[1:]:
        out[f"pu_{name}_ns"] = node_settle_ns(t, cols[name], tend)
    return out


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs = figures(folder)
    except PowerupError as e:
        print(f"bias_post: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
