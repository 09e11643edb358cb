"""The ring's tuning curves: a table of (band, vint, frequency) points, and the figures taken from it.

The ring bench writes one row a point: the band code, the integral node's voltage and the frequency measured
from edge timing. The figures here are those of the specification's band rows (lowest and highest frequency of
all bands, least overlap of adjacent bands) and those the loop is designed from (each band's gain at a vint,
the band and vint of a target frequency). Code k and code k+1 are adjacent bands; which of the two is the
faster is read from the data. A table that is missing, garbled or short of a band raises TuningError: a figure
that can't be measured is never a zero.
"""

from pathlib import Path

import numpy as np


class TuningError(ValueError):
    """A tuning table or curve that a figure can't be taken from."""


def read_table(path, columns):
    """The rows of a whitespace table with the header `columns`, as a float array (one row a point)."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise TuningError(f"{path}: the header is not {' '.join(columns)}")
    if len(lines) < 2:
        raise TuningError(f"{path}: no rows")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TuningError(f"{path}: a value is not a number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(columns):
        raise TuningError(f"{path}: a row has a different number of columns from the header")
    if not np.all(np.isfinite(rows)):
        raise TuningError(f"{path}: a value is not finite")
    return rows


def curves(rows, bands=8):
    """{band: (vint, freq)} from rows of (band, vint, freq), each curve sorted by vint.

    Every band code 0..bands-1 must be there with two points or more at distinct vint, and no other code.
    """
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] < 3 or len(rows) == 0:
        raise TuningError("a tuning table has rows of band, vint, frequency")
    codes = rows[:, 0]
    if np.any(codes != np.round(codes)):
        raise TuningError("a band code is not a whole number")
    found = set(int(c) for c in codes)
    wanted = set(range(bands))
    if found != wanted:
        raise TuningError(f"bands {sorted(wanted - found)} missing, {sorted(found - wanted)} unknown")
    out = {}
    for band in range(bands):
        sel = rows[codes == band]
        order = np.argsort(sel[:, 1])
        v, f = sel[order, 1], sel[order, 2]
        if len(v) < 2 or np.any(np.diff(v) <= 0):
            raise TuningError(f"band {band}: fewer than two points, or two at the same vint")
        if np.any(f <= 0):
            raise TuningError(f"band {band}: a frequency is not positive")
        out[band] = (v, f)
    return out


def f_min(cv):
    """Lowest frequency of all bands."""
    return min(float(f.min()) for _, f in cv.values())


def f_max(cv):
    """Highest frequency of all bands."""
    return max(float(f.max()) for _, f in cv.values())


def check_rising(cv):
    """Raise unless every band's frequency rises with vint from point to point (the bench reads a band's
    lowest and highest frequency at the ends of vint's range)."""
    for band in sorted(cv):
        v, f = cv[band]
        if np.any(np.diff(f) <= 0):
            raise TuningError(f"band {band}: the frequency does not rise with vint ({f.tolist()} GHz)")


def overlaps(cv):
    """{(k, k+1): overlap in percent} of each pair of adjacent codes.

    Overlap = (top of the slower band - bottom of the faster band) / bottom of the faster band, in percent;
    the faster of the two is the one with the higher mean frequency. Negative: a gap.
    """
    out = {}
    for k in sorted(cv)[:-1]:
        a, b = cv[k][1], cv[k + 1][1]
        fast, slow = (a, b) if a.mean() >= b.mean() else (b, a)
        out[(k, k + 1)] = 100.0 * (slow.max() - fast.min()) / fast.min()
    return out


def least_overlap(cv):
    """The least overlap of adjacent bands, in percent, and the pair it is at."""
    ov = overlaps(cv)
    pair = min(ov, key=ov.get)
    return ov[pair], pair


def gain(cv, band, v0=0.6):
    """df/dvint of one band at v0 (frequency units per volt).

    At a table point with a neighbour on each side: the central difference of the neighbours; at the ends of
    the curve: the one-sided difference; between points: the slope of the segment holding v0. v0 outside the
    curve raises.
    """
    if band not in cv:
        raise TuningError(f"no band {band}")
    v, f = cv[band]
    if v0 < v[0] - 1e-9 or v0 > v[-1] + 1e-9:
        raise TuningError(f"band {band}: vint {v0} lies outside {v[0]}..{v[-1]}")
    at = np.nonzero(np.abs(v - v0) < 1e-9)[0]
    if len(at):
        i = int(at[0])
        lo, hi = max(i - 1, 0), min(i + 1, len(v) - 1)
    else:
        hi = int(np.searchsorted(v, v0))
        lo = hi - 1
    return float((f[hi] - f[lo]) / (v[hi] - v[lo]))


def mean_gain(cv, band):
    """df/dvint of one band over its whole curve: its last point less its first, over their vint span."""
    if band not in cv:
        raise TuningError(f"no band {band}")
    v, f = cv[band]
    return float((f[-1] - f[0]) / (v[-1] - v[0]))


def crossing(cv, target, v_centre=0.6):
    """(band, vint) at which a band's curve passes the target frequency, the band whose vint lies nearest
    v_centre; None if no band holds the target. Interpolated linearly between points."""
    best = None
    for band in sorted(cv):
        v, f = cv[band]
        for i in range(len(v) - 1):
            f0, f1 = f[i], f[i + 1]
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                vx = float(v[i] + (target - f0) * (v[i + 1] - v[i]) / (f1 - f0))
                if best is None or abs(vx - v_centre) < abs(best[1] - v_centre):
                    best = (band, vx)
    return best


def prop_gain(rows):
    """df/d(vprop - vcm) from rows of (band, vint, dvprop, freq, ...): the slope of the least-squares line
    through the points, which must share one band and vint and have two dvprop values or more."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] < 4 or len(rows) < 2:
        raise TuningError("a proportional sweep needs two rows of band, vint, dvprop, frequency or more")
    if np.ptp(rows[:, 0]) != 0 or np.ptp(rows[:, 1]) > 1e-9:
        raise TuningError("the proportional sweep's rows are not all at one band and vint")
    dv, f = rows[:, 2], rows[:, 3]
    if np.ptp(dv) <= 0:
        raise TuningError("the proportional sweep has one dvprop only")
    return float(np.polyfit(dv, f, 1)[0])
