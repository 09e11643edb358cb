"""The loop model's figures from a run's waveforms (model/loopmodel.py writes them on a uniform grid).

  lock_time      reset release (rst_n rising) to the lock that stays: the flag's last rise after the release
                 from which it stays high to the reference's stop
  trim_taps      the ring's frequency at each tap that the bandwidth trim forced, in the band the search chose:
                 each stretch of constant (band, tap) with force and hold high ends in a reading (the mean
                 frequency over its last SETTLED_S); of the taps read in the chosen band, the adjacent pair whose
                 readings bracket 2.0 GHz is the trim's pair, and the figure is the larger offset of the two
                 from 2.0 GHz, in percent
  holdover       the largest offset of the ring's frequency (its mean over AVG_S) from its locked value (the
                 mean over the LOCKED_S before the reference's last edge), from SETTLE_S after the pumps are held
                 to HOLD_S after that edge, in percent
  locked_state   vint, vprop and the ring's phase at the reference edges (cycles modulo N) while locked
Levels are logic levels read against half of vlog. A record that lacks a signal, or in which the event a
figure needs does not happen, raises FigureError.
"""

import numpy as np

N = 20
F_OUT = 2.0e9
SETTLED_S = 20e-9
AVG_S = 100e-9
LOCKED_S = 1e-6
SETTLE_S = 200e-9
HOLD_S = 20e-6


class FigureError(ValueError):
    """A run's record that a figure can't be taken from."""


def _get(data, name):
    if name not in data:
        raise FigureError(f"the record has no signal {name}")
    return np.asarray(data[name], float)


def bits(data, names, vlog):
    """The integer code of logic levels (names[0] the least bit) at every time point."""
    code = np.zeros(len(_get(data, "time")), dtype=int)
    for k, name in enumerate(names):
        code += (_get(data, name) > vlog / 2).astype(int) << k
    return code


def first_rise(t, x, level, after=0.0):
    """Time of the first rising crossing of level after `after` (interpolated); None if there is none."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    sel = np.nonzero(t >= after)[0]
    if len(sel) < 2:
        return None
    t, x = t[sel], x[sel]
    if x[0] > level:
        above = x > level
        fall = np.nonzero(~above)[0]
        if len(fall) == 0:
            return None
        t, x = t[fall[0]:], x[fall[0]:]
    k = np.nonzero((x[:-1] <= level) & (x[1:] > level))[0]
    if len(k) == 0:
        return None
    i = k[0]
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def lock_time(data, rst_release, vlog, t_stop=None):
    """Seconds from reset release to the lock that stays: the lock flag's last rise after the release from which
    it stays high to t_stop, the reference's stop.

    Without t_stop, the stop is read from the record: the last rise of the loss-of-reference flag (lor) after the
    release (the logic drops lock in the same clk cycle), or the record's end when it has no lor or lor never
    rises. A flag that never rises after the release, or that is low at the stop (its last lock did not stay),
    raises FigureError; a flag already high at the release (left from before a reset) counts only when it rises
    again."""
    t = _get(data, "time")
    lock = _get(data, "lock")
    if t_stop is None:
        t_stop = float(t[-1])
        if "lor" in data:
            lor = _get(data, "lor")
            k = np.nonzero((t[1:] > rst_release) & (lor[:-1] <= vlog / 2) & (lor[1:] > vlog / 2))[0]
            if len(k):
                t_stop = float(t[k[-1]])
    span = np.nonzero((t >= rst_release) & (t <= t_stop))[0]
    if len(span) < 2:
        raise FigureError(f"the record holds no time from the reset release to the stop ({t_stop:.4g} s)")
    high = lock[span] > vlog / 2
    low = np.nonzero(~high)[0]
    if len(low) == 0:
        raise FigureError("the lock flag was high from the reset release on and never rose after it")
    if low[-1] == len(span) - 1:
        if first_rise(t, lock, vlog / 2, rst_release) is None:
            raise FigureError("the lock flag did not rise after reset release")
        raise FigureError(f"the lock flag is low at the reference's stop ({t_stop * 1e6:.4g} us): no lock stayed")
    t_lock = first_rise(t, lock, vlog / 2, float(t[span[low[-1]]]))
    return t_lock - rst_release


def tap_readings(data, vlog, band=None):
    """[(band, tap, frequency in Hz, end time)] of every stretch with force and hold high at one band and tap."""
    t = _get(data, "time")
    f = _get(data, "fghz") * 1e9
    forced = (_get(data, "frc") > vlog / 2) & (_get(data, "hold") > vlog / 2)
    bands = bits(data, ["b0", "b1", "b2"], vlog)
    taps = bits(data, ["tap0", "tap1", "tap2", "tap3"], vlog)
    key = np.where(forced, bands * 16 + taps, -1)
    change = np.nonzero(np.diff(key) != 0)[0]
    ends = np.concatenate([change, [len(t) - 1]])
    starts = np.concatenate([[0], change + 1])
    out = []
    for s, e in zip(starts, ends):
        if key[s] < 0 or t[e] - t[s] < 2 * SETTLED_S:
            continue
        sel = (t > t[e] - SETTLED_S) & (t <= t[e])
        b, k = divmod(int(key[s]), 16)
        if band is None or b == band:
            out.append((b, k, float(np.mean(f[sel])), float(t[e])))
    return out


def trim_taps(readings, band, target=F_OUT):
    """(largest offset in percent, (tap k, tap k+1), their frequencies) of the trim's pair in the chosen band.

    The pair is the adjacent taps whose last readings in that band bracket the target."""
    last = {}
    for b, k, f, _ in readings:
        if b == band:
            last[k] = f
    pairs = [(k, k + 1) for k in sorted(last) if k + 1 in last
             and min(last[k], last[k + 1]) <= target <= max(last[k], last[k + 1])]
    if not pairs:
        raise FigureError(f"no two adjacent taps read in band {band} bracket {target / 1e9:g} GHz "
                          f"(taps read: {sorted(last)})")
    k0, k1 = pairs[-1]
    errs = [abs(last[k] / target - 1) * 100 for k in (k0, k1)]
    return max(errs), (k0, k1), (last[k0], last[k1])


def mean_over(t, x, t0, t1):
    """Mean of x over t0 < t <= t1; raises if the span holds no point."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    sel = (t > t0) & (t <= t1)
    if not np.any(sel):
        raise FigureError(f"no point between {t0:.4g} and {t1:.4g} s")
    return float(np.mean(x[sel]))


def holdover(data, t_last_edge, t_hold, hold_s=HOLD_S, avg_s=AVG_S, locked_s=LOCKED_S, settle_s=SETTLE_S):
    """(largest drift in percent, locked frequency in Hz) over hold_s after the reference's last edge.

    The locked frequency is the mean over the locked_s before that edge; the drift is the largest offset from it
    of the ring's avg_s means that end from settle_s after the pumps were held (t_hold: the proportional node's
    return to vcm, rp x cp, is over by then) to hold_s after the last edge. What the pumps did between the last
    edge and the hold (the logic's detection time) stays in the figure: the held frequency is measured against
    the locked one."""
    t = _get(data, "time")
    f = _get(data, "fghz") * 1e9
    if not t_last_edge <= t_hold < t_last_edge + hold_s - settle_s:
        raise FigureError(f"the pumps were not held within the holdover span (hold at {t_hold:.4g} s)")
    if t[-1] < t_last_edge + hold_s - 1e-12:
        raise FigureError(f"the record ends {t_last_edge + hold_s - t[-1]:.3g} s short of the holdover span")
    f_lock = mean_over(t, f, t_last_edge - locked_s, t_last_edge)
    ends = t[(t >= t_hold + settle_s) & (t <= t_last_edge + hold_s + 1e-12)]
    cs = np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))])
    means = (np.interp(ends, t, cs) - np.interp(ends - avg_s, t, cs)) / avg_s
    return float(np.max(np.abs(means / f_lock - 1)) * 100), f_lock


def locked_state(data, t0, t1, first_edge, f_ref=100e6, before=1e-9):
    """{vint, vprop, ph0}: means of vint and vprop over (t0, t1], and the ring's phase (pherr, cycles) just
    before the reference edges there, modulo N (all of them within a cycle of their median)."""
    t = _get(data, "time")
    k = np.arange(np.ceil((t0 - first_edge) * f_ref), np.floor((t1 - first_edge) * f_ref) + 1)
    if len(k) < 2:
        raise FigureError("the locked span holds fewer than two reference edges")
    tk = first_edge + k / f_ref - before
    ph = np.mod(np.interp(tk, t, _get(data, "pherr")), N)
    med = np.median(ph)
    ph = np.mod(ph - med + N / 2, N) - N / 2 + med
    if np.ptp(ph) > 1:
        raise FigureError(f"the ring's phase at the reference edges moves {np.ptp(ph):.3g} cycles: not locked")
    return {"vint": mean_over(t, _get(data, "vint"), t0, t1), "vprop": mean_over(t, _get(data, "vprop"), t0, t1),
            "ph0": float(np.mean(ph) % N)}


# ---- register reads and the capture -------------------------------------------------------------------------

def host_bytes(data, vlog, seq=("hs0", "hs1", "hs2", "hs3"), byte=tuple(f"hb{k}" for k in range(8))):
    """The bytes the wrapper's register host sent out, in order: one at each change of its 4-bit count."""
    s = bits(data, list(seq), vlog)
    b = bits(data, list(byte), vlog)
    change = np.nonzero(np.diff(s) != 0)[0] + 1
    out = []
    for i in change:
        j = min(i + 2, len(s) - 1)            # two grid points on: every bit has crossed by then
        if (s[j] - s[i - 1]) % 16 != 1:
            raise FigureError(f"the register host's count jumped from {s[i - 1]} to {s[j]}: a byte was lost")
        out.append(int(b[j]))
    return out


def words(byte_list):
    """16-bit words from (low, high) byte pairs; an odd count raises."""
    if len(byte_list) % 2:
        raise FigureError(f"{len(byte_list)} bytes: a word lacks its high byte")
    return [lo | (hi << 8) for lo, hi in zip(byte_list[0::2], byte_list[1::2])]


def accumulator_course(data, rises, n=N):
    """The accumulator that the MPD's codes give at each reference rising edge, in tenths, from the ring's phase:
    floor(10 phi) less 10 N per reference cycle (phi = pherr + the 2.0 GHz ramp, in ring cycles)."""
    t = _get(data, "time")
    rises = np.asarray(rises, float)
    phi = np.interp(rises, t, _get(data, "pherr")) + F_OUT * rises
    return np.floor(10 * phi).astype(np.int64) - 10 * n * np.arange(len(rises))


def compare_course(capture, course, max_shift=16):
    """(shift, largest |difference| in tenths, span of the course) of capture words against the known course.

    The capture's k-th word is the accumulator's low 16 bits at some reference edge e0 + k; both are compared as
    changes from their first (words modulo 2^16, signed), at the shift e0 that fits best."""
    w = np.asarray(capture, np.int64)
    course = np.asarray(course, np.int64)
    if len(w) < 2:
        raise FigureError("a capture needs two words or more")
    dw = ((w - w[0] + 32768) % 65536) - 32768
    best = None
    for e0 in range(0, max_shift + 1):
        seg = course[e0:e0 + len(w)]
        if len(seg) < len(w):
            break
        diff = np.max(np.abs(dw - (seg - seg[0])))
        if best is None or diff < best[1]:
            best = (e0, int(diff), int(np.ptp(seg)))
    if best is None:
        raise FigureError("the known course is shorter than the capture")
    return best
