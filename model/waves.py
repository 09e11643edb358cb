"""Waveforms written by the benches, and the edge timing that every measurement here starts from.

The decks write their waveforms with ngspice's `wrdata` after `set wr_singlescale` and `set wr_vecnames`:
one header line of names, then one row a time point, time first. A file that is missing, empty, ragged or
not numeric raises WaveError: a measurement that can't read its input fails, it never returns a zero.
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that a measurement can't use."""


def read(path):
    """The columns of a wrdata file, as {name: array}, with 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two time points")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: the header is not 'time' and distinct vector names")
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a value is not a number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: a row has a different number of columns from the header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    return {name: rows[:, k] for k, name in enumerate(names)}


def crossings(t, x, level, edge="rise"):
    """Times at which x crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise WaveError("crossings need a time and a signal of the same length, two points or more")
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge is rise, fall or both, not {edge!r}")
    above = x > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    x0, x1 = x[k], x[k + 1]
    return t[k] + (level - x0) * (t[k + 1] - t[k]) / (x1 - x0)


def frequency(times):
    """Mean frequency of a train of like edges: (edges - 1) over the time from the first to the last."""
    times = np.asarray(times, float)
    if len(times) < 2:
        raise WaveError("a frequency needs two edges or more")
    span = times[-1] - times[0]
    if span <= 0:
        raise WaveError("edges are not in time order")
    return (len(times) - 1) / span


def pulses(t, x, level):
    """Widths of the high and of the low pulses of x about level, whole pulses only: (highs, lows)."""
    rises, falls = crossings(t, x, level, "rise"), crossings(t, x, level, "fall")
    highs = [f - r for r in rises for f in falls[falls > r][:1]]
    lows = [r - f for f in falls for r in rises[rises > f][:1]]
    return np.array(highs), np.array(lows)
