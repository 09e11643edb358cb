"""The ring's impulse sensitivity function (ISF) of p1, from the charge kicks of one transient.

benches/jitter_ring.sp runs the ring at its 2.0 GHz point and puts small charge kicks into p1, one every few
periods, each at another phase of the cycle. It writes two files in its run folder:
  kicks.txt : a header line, then one row a kick: its pulse's start time (s), its amount (C for a charge; V s
              for a voltage in series with a base) and, in a third column, its entry (ENTRIES: 0 a charge into
              p1, 1 into the tail node t1, 2 from XQa1's collector to its emitter, 3 a voltage pulse in series
              with XQa1's base); a file of two columns has every kick into p1;
  wave.txt  : ngspice's wrdata (`wr_singlescale`, `wr_vecnames`) over the kick section, from a little before the
              first kick: columns time, p1, p6, p0, p5 (the voltages of those phases) and, when the deck writes
              it, ic_a1 (XQa1's collector current, A, through a 0 V meter).
ngspice exits 0 when wrdata fails, so a file here is read as whole only if it has its columns, its rows are
numbers and its time span covers every kick with cycles on both sides; otherwise IsfError. A measurement that
can't read its input fails: it never returns a zero.

Equations. A kick k has its pulse start s_k and its charge q_k; the pulse (PULSE_CENTRE) is symmetric about
t_k = s_k + PULSE_CENTRE, where its charge is taken as delivered (the pulse, a few ps, is short against the
500 ps period). The crossing series are p1's and p6's rising and falling crossings of their own mid levels (the
mean of each signal's highest and lowest value before the first kick) and the rising and falling zero
crossings of p1 - p6 and of p0 - p5: eight series s, each once a cycle. Around kick k, crossings before s_k
(back to the previous kick's pulse start plus the skip) and after s_k + skip (up to the next kick's pulse
start) fit, by least squares, one line a series with one period T for all and one step Delta_k after the kick:

    t_(s,i) = a_s + T n_(s,i) + Delta_k [t_(s,i) > s_k],

n_(s,i) the crossing's cycle index within its series. skip (a number of periods) leaves out the cycles in which
the kick's disturbance of the amplitude dies. Then
    phase of the kick     tau_k = frac((t_k - a_p1rise) / T)        (0..1, from p1's rising mid-level crossing)
    phase shift           dphi_k = -2 pi Delta_k / T                (rad; a kick that delays the crossings,
                                                                     Delta_k > 0, is a negative phase shift)
    impulse sensitivity   h_k = dphi_k / q_k                        (rad/C)
With q_max the node's charge swing, Hajimiri's normalised Gamma(tau) = h(tau) q_max.

Over the cycle h(tau) is the periodic cubic spline through the points (tau_k, h_k) (period 1):
    mean              <h>    = integral_0^1 h(tau) dtau
    mean square       <h^2>  = integral_0^1 h(tau)^2 dtau
A current into p1 and out of p6 (a differential source across the pair; p6 is p1's complement, half a period
later, so a charge into p6 at tau acts as one into p1 at tau + 1/2) sees the differential ISF
    h_d(tau) = h(tau) - h(tau + 1/2),
with <h_d> and <h_d^2> over the cycle as above (<h_d> is zero for any periodic h, up to rounding). The
integrals are exact for the spline (Gauss-Legendre on each piece between knots).

Entries and noise over the cycle. Each entry e (ENTRIES) has its own h_e(tau) from its own kicks, the same
equations with q_k the kick's amount (a voltage pulse's area in V s gives h in rad/(V s)). A noise source
whose density follows the cycle, S(tau) = S_0 w(tau) (w the noise modulation: a shot noise's current over its
value at the point where S_0 was taken, 1 for a resistor's), enters through its entry's ISF as
    white         <h_e^2 w>          = integral_0^1 h_e(tau)^2 w(tau) dtau
    slow          <h_e sqrt(w)>^2    (the slow noise's amplitude follows sqrt(w))
(Hajimiri and Lee's effective ISF Gamma_eff = Gamma alpha, alpha = sqrt(w)). w(tau) comes from a current in
the wave, averaged over the whole cycles before the first kick (modulation): at each cycle between p1's
rising mid-level crossings the current is taken at the same shares of the cycle and the cycles averaged.
The weighted means take the spline through h_e and w linearly between its points (weighted_means).
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model import waves

# the deck's kick pulse: 2 ps rise, 2 ps flat, 2 ps fall from its start, symmetric about 3 ps
PULSE_CENTRE = 3e-12
# the wave file's columns, as wrdata names them, and those that may follow them
WAVE_COLUMNS = ("time", "p1", "p6", "p0", "p5")
WAVE_EXTRA = ("ic_a1",)
# the kicks' entries (kicks.txt's third column)
ENTRIES = {0: "p1", 1: "t1", 2: "ce", 3: "vb"}
# phases a cycle of the modulation's grid
MOD_POINTS = 200
# cycles of undisturbed crossings each side of a kick that a fit needs, at the least
MIN_CYCLES = 2


class IsfError(ValueError):
    """A kick or wave file, or a fit, that the ISF can't be taken from."""


@dataclass
class Isf:
    """The ISF points of one run, one entry a kick (arrays in kick order)."""
    t_kick: np.ndarray     # t_k, the pulse's centre (s)
    q: np.ndarray          # q_k (C)
    phase: np.ndarray      # tau_k (0..1)
    delay: np.ndarray      # Delta_k (s; positive: the crossings after the kick are later)
    shift: np.ndarray      # dphi_k (rad)
    h: np.ndarray          # h_k (rad/C)
    period: np.ndarray     # T of each kick's fit (s)
    rms: np.ndarray        # each fit's residual, rms (s)
    n_points: np.ndarray   # crossings in each fit
    entry: np.ndarray = None   # each kick's entry (ENTRIES); all 0 for a file of two columns


# ---- files ------------------------------------------------------------------------------------------------

def read_kicks(path):
    """(starts, charges) of kicks.txt: a header line, then rows of a start time (s) and a charge (C), in time
    order, every charge non-zero (the third column, the entry, as read_kick_table reads it)."""
    starts, charges, _ = read_kick_table(path)
    return starts, charges


def read_kick_table(path):
    """(starts, amounts, entries) of kicks.txt: a header line, then rows of a start time (s), an amount (C or V s)
    and an entry (ENTRIES; a file of two columns: every kick into p1, entry 0), in time order, every amount
    non-zero."""
    path = Path(path)
    if not path.is_file():
        raise IsfError(f"{path}: no such kick file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise IsfError(f"{path}: no kick rows under the header")
    if _number(lines[0][0]):
        raise IsfError(f"{path}: the first line is not a header")
    width = len(lines[1])
    if width not in (2, 3):
        raise IsfError(f"{path}: line 2 has {width} columns, not 2 or 3 (start time, amount, entry)")
    rows = []
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != width:
            raise IsfError(f"{path}: line {k} has {len(row)} columns, not {width} (start time, amount, entry)")
        try:
            rows.append([float(word) for word in row])
        except ValueError:
            raise IsfError(f"{path}: line {k} is not {width} numbers") from None
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise IsfError(f"{path}: a value is not finite")
    starts, charges = rows[:, 0], rows[:, 1]
    entries = rows[:, 2] if width == 3 else np.zeros(len(rows))
    if np.any(entries != np.round(entries)) or not set(np.round(entries).astype(int)) <= set(ENTRIES):
        raise IsfError(f"{path}: an entry is not one of {sorted(ENTRIES)}")
    if np.any(np.diff(starts) <= 0):
        raise IsfError(f"{path}: the kicks are not in time order")
    if np.any(charges == 0):
        raise IsfError(f"{path}: a kick has no charge")
    return starts, charges, np.round(entries).astype(int)


def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wave(path):
    """The wave file's columns {name: array} (WAVE_COLUMNS, time rising)."""
    try:
        cols = waves.read(path)
    except waves.WaveError as error:
        raise IsfError(str(error)) from None
    names = tuple(cols)
    if names[:len(WAVE_COLUMNS)] != WAVE_COLUMNS or not set(names[len(WAVE_COLUMNS):]) <= set(WAVE_EXTRA):
        raise IsfError(f"{path}: the columns are {' '.join(cols)}, not {' '.join(WAVE_COLUMNS)} and of "
                       f"{' '.join(WAVE_EXTRA)}")
    if np.any(np.diff(cols["time"]) <= 0):
        raise IsfError(f"{path}: time does not rise at every row")
    return cols


# ---- crossings ----------------------------------------------------------------------------------------------

def crossing_series(cols, t_before):
    """The eight crossing series {name: times} of a wave: p1 and p6 at their mid levels (from the samples
    before t_before, the first kick), p1 - p6 and p0 - p5 at zero, each rising and falling."""
    t = cols["time"]
    pre = t < t_before
    if np.count_nonzero(pre) < 2:
        raise IsfError("the wave has no samples before the first kick")
    out = {}
    for name in ("p1", "p6"):
        x = cols[name]
        mid = 0.5 * (x[pre].max() + x[pre].min())
        out[f"{name}_rise"] = waves.crossings(t, x, mid, "rise")
        out[f"{name}_fall"] = waves.crossings(t, x, mid, "fall")
    for name, a, b in (("d16", "p1", "p6"), ("d05", "p0", "p5")):
        x = cols[a] - cols[b]
        out[f"{name}_rise"] = waves.crossings(t, x, 0.0, "rise")
        out[f"{name}_fall"] = waves.crossings(t, x, 0.0, "fall")
    return out


def fit_step(series, t_lo, s_k, skip_s, t_hi, period_guess):
    """The least-squares fit about one kick: (a {series: a_s}, T, Delta, residual rms, points).

    Crossings in [t_lo, s_k) are before the kick, those in (s_k + skip_s, t_hi) after it; each series needs
    MIN_CYCLES crossings each side. Model: t = a_s + T n + Delta [after], n the cycle index from the series'
    first crossing in the window (rounded with period_guess)."""
    names = sorted(series)
    rows, times, refs = [], [], []
    for j, name in enumerate(names):
        t = np.asarray(series[name], float)
        before = t[(t >= t_lo) & (t < s_k)]
        after = t[(t > s_k + skip_s) & (t < t_hi)]
        if len(before) < MIN_CYCLES or len(after) < MIN_CYCLES:
            raise IsfError(f"series {name}: {len(before)} crossings before and {len(after)} after the kick at "
                           f"{s_k:.6e} s, fewer than {MIN_CYCLES}")
        both = np.concatenate([before, after])
        n = np.round((both - before[0]) / period_guess)
        if len(np.unique(n)) != len(n):
            raise IsfError(f"series {name}: two crossings in one cycle about the kick at {s_k:.6e} s")
        for tt, nn, aft in zip(both, n, [0.0] * len(before) + [1.0] * len(after)):
            row = np.zeros(len(names) + 2)
            row[j], row[-2], row[-1] = 1.0, nn, aft
            rows.append(row)
            times.append(tt)
            refs.append(before[0])
    # the times about each series' first crossing, so that the solve is well scaled
    a_mat, y = np.array(rows), np.array(times) - np.array(refs)
    sol, *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    resid = y - a_mat @ sol
    firsts = {name: refs[int(np.nonzero(a_mat[:, j])[0][0])] for j, name in enumerate(names)}
    a = {name: firsts[name] + sol[j] for j, name in enumerate(names)}
    return a, float(sol[-2]), float(sol[-1]), float(np.sqrt(np.mean(resid ** 2))), len(y)


def isf(kicks_path, wave_path, skip=2.0, lead=None):
    """The ISF points (Isf) of a run folder's kicks.txt and wave.txt.

    skip: periods after each kick's pulse start that no fit uses (the disturbance dies in them). lead: the
    wave's time before the first kick that its first fit uses (default: up to the first kick's spacing to the
    next). Raises IsfError when the wave does not cover a kick with MIN_CYCLES undisturbed cycles each side."""
    starts, charges, entries = read_kick_table(kicks_path)
    cols = read_wave(wave_path)
    t = cols["time"]
    if t[0] >= starts[0] or t[-1] <= starts[-1]:
        raise IsfError(f"{wave_path}: the wave ({t[0]:.6e} to {t[-1]:.6e} s) does not span the kicks "
                       f"({starts[0]:.6e} to {starts[-1]:.6e} s)")
    series = crossing_series(cols, starts[0])
    pre = series["p1_rise"][series["p1_rise"] < starts[0]]
    if len(pre) < MIN_CYCLES + 1:
        raise IsfError(f"{wave_path}: fewer than {MIN_CYCLES + 1} rising crossings of p1 before the first kick")
    period_guess = float(np.median(np.diff(pre)))
    skip_s = skip * period_guess
    gap = np.diff(starts)
    if len(gap) and np.any(gap <= skip_s + MIN_CYCLES * period_guess):
        raise IsfError(f"kicks {np.min(gap):.4e} s apart leave fewer than {MIN_CYCLES} cycles after a skip of "
                       f"{skip} periods")
    first_lo = starts[0] - (lead if lead is not None else (gap[0] if len(gap) else 8 * period_guess))
    out = {k: [] for k in ("t_kick", "phase", "delay", "shift", "h", "period", "rms", "n_points")}
    for k, (s_k, q_k) in enumerate(zip(starts, charges)):
        t_lo = max(t[0], first_lo) if k == 0 else starts[k - 1] + skip_s
        t_hi = starts[k + 1] if k + 1 < len(starts) else t[-1]
        a, period, delay, rms, npts = fit_step(series, t_lo, s_k, skip_s, t_hi, period_guess)
        if not period > 0:
            raise IsfError(f"the fit about the kick at {s_k:.6e} s gives no period")
        t_k = s_k + PULSE_CENTRE
        shift = -2 * np.pi * delay / period
        out["t_kick"].append(t_k)
        out["phase"].append(((t_k - a["p1_rise"]) / period) % 1.0)
        out["delay"].append(delay)
        out["shift"].append(shift)
        out["h"].append(shift / q_k)
        out["period"].append(period)
        out["rms"].append(rms)
        out["n_points"].append(npts)
    return Isf(q=np.asarray(charges), entry=entries, **{k: np.asarray(v) for k, v in out.items()})


# ---- over the cycle -----------------------------------------------------------------------------------------

# kicks closer than this share of a cycle (0.5 ps at 2.0 GHz) are one knot of the spline, at their mean phase and h
MERGE_PHASE = 1e-3


def knots(phase, h, tol=MERGE_PHASE):
    """(phases, h) sorted, points within tol of a cycle of the first of their run (round the cycle's end too) made
    one, their means. Two knots so close, each read with the fits' few-fs residual, would bend the spline between
    them far past the ISF: the pair's window kicks on the ring with the larger band capacitors landed 4e-4 of a
    cycle from two of the uniform ones, and <h> of the base's entry read 23 times its value with them merged."""
    order = np.argsort(phase)
    x, y = list(phase[order]), list(h[order])
    groups = [[0]]
    for k in range(1, len(x)):
        if x[k] - x[groups[-1][0]] < tol:
            groups[-1].append(k)
        else:
            groups.append([k])
    if len(groups) > 1 and x[groups[0][0]] + 1.0 - x[groups[-1][0]] < tol:
        last = groups.pop()
        groups[0] = last + groups[0]
    px, py = [], []
    for g in groups:
        ph = np.array([x[k] for k in g])
        ph = np.where(ph - ph[0] < -0.5, ph + 1.0, ph)
        px.append(float(np.mod(np.mean(ph), 1.0)))
        py.append(float(np.mean([y[k] for k in g])))
    order = np.argsort(px)
    return np.asarray(px)[order], np.asarray(py)[order]


def spline(phase, h):
    """h(tau) over the cycle: the periodic cubic spline (period 1) through (phase_k, h_k), phases in [0, 1), points
    within MERGE_PHASE of each other as one (knots)."""
    phase, h = np.asarray(phase, float), np.asarray(h, float)
    if phase.shape != h.shape or phase.ndim != 1 or len(phase) < 3:
        raise IsfError("an ISF over the cycle needs three points or more, a phase for each")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(h))):
        raise IsfError("an ISF point is not finite")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise IsfError("a phase lies outside 0 .. 1")
    x, y = knots(phase, h)
    if len(x) < 3:
        raise IsfError("an ISF over the cycle needs three points or more at distinct phases")
    return CubicSpline(np.append(x, x[0] + 1.0), np.append(y, y[0]), bc_type="periodic")


_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(4)


def _cycle_integral(fn, knots):
    """integral_0^1 fn(tau) dtau, fn a polynomial of degree 7 or less between consecutive knots (mod 1)."""
    edges = np.unique(np.concatenate([[0.0, 1.0], np.mod(knots, 1.0)]))
    a, b = edges[:-1], edges[1:]
    mid, half = 0.5 * (a + b), 0.5 * (b - a)
    x = mid[:, None] + half[:, None] * _GAUSS_X[None, :]
    return float(np.sum(half[:, None] * _GAUSS_W[None, :] * fn(x)))


def _periodic(s):
    """The spline s evaluated at any tau, taken modulo 1."""
    return lambda tau: s(np.mod(tau, 1.0))


def mean(phase, h):
    """<h> = integral over the cycle of h(tau) (the periodic spline through the points)."""
    s = _periodic(spline(phase, h))
    return _cycle_integral(s, phase)


def mean_square(phase, h):
    """<h^2> = integral over the cycle of h(tau)^2 (the periodic spline through the points)."""
    s = _periodic(spline(phase, h))
    return _cycle_integral(lambda tau: s(tau) ** 2, phase)


def differential(phase, h):
    """h_d(tau) = h(tau) - h(tau + 1/2) as a function of tau (any real), from the spline through the points."""
    s = _periodic(spline(phase, h))
    return lambda tau: s(tau) - s(np.asarray(tau, float) + 0.5)


def _diff_knots(phase):
    return np.concatenate([np.asarray(phase, float), np.asarray(phase, float) - 0.5])


def diff_mean(phase, h):
    """<h_d> = integral over the cycle of h(tau) - h(tau + 1/2)."""
    return _cycle_integral(differential(phase, h), _diff_knots(phase))


def diff_mean_square(phase, h):
    """<h_d^2> = integral over the cycle of (h(tau) - h(tau + 1/2))^2."""
    hd = differential(phase, h)
    return _cycle_integral(lambda tau: hd(tau) ** 2, _diff_knots(phase))


def linearity(result, q_nominal, rel=1e-6):
    """(phases, ratios) of the kicks whose charge is not q_nominal: each one's h over the nominal kicks' h(tau)
    (their spline) at its phase; 1 where the shift is linear in the charge. Raises IsfError if there is none."""
    q = np.asarray(result.q, float)
    nom = np.abs(q / q_nominal - 1) <= rel
    if not np.any(~nom):
        raise IsfError("no kick of another charge than the nominal one")
    s = _periodic(spline(result.phase[nom], result.h[nom]))
    return result.phase[~nom], result.h[~nom] / s(result.phase[~nom])


def entry_points(result, entry):
    """(phases, h) of the nominal kicks of one entry: those of the amount of that entry's first kick. Raises
    IsfError when the run has no kick of that entry."""
    sel = np.asarray(result.entry) == entry
    if not np.any(sel):
        raise IsfError(f"no kick of entry {ENTRIES.get(entry, entry)}")
    q = np.asarray(result.q, float)[sel]
    nom = np.abs(q / q[0] - 1) <= 1e-6
    return np.asarray(result.phase)[sel][nom], np.asarray(result.h)[sel][nom]


def modulation(cols, t_before, column, points=MOD_POINTS):
    """(tau, x): the wave's column averaged over the whole cycles before t_before, at the phases tau = j/points
    (j = 0 .. points - 1) from p1's rising crossing of its mid level (the kicks' phase origin). Raises IsfError
    without the column or two whole cycles."""
    if column not in cols:
        raise IsfError(f"the wave has no column {column}")
    t = np.asarray(cols["time"], float)
    pre = t < t_before
    x1 = cols["p1"]
    if np.count_nonzero(pre) < 2:
        raise IsfError("the wave has no samples before the first kick")
    mid = 0.5 * (x1[pre].max() + x1[pre].min())
    rises = waves.crossings(t[pre], x1[pre], mid, "rise")
    if len(rises) < 3:
        raise IsfError("fewer than two whole cycles before the first kick for a modulation")
    tau = np.arange(points) / points
    x = np.asarray(cols[column], float)
    cycles = [np.interp(r0 + tau * (r1 - r0), t, x) for r0, r1 in zip(rises[:-1], rises[1:])]
    return tau, np.mean(cycles, axis=0)


_FINE = 20000


def weighted_means(phase, h, tau_w, w):
    """(<h^2 w>, <h sqrt(w)>): h(tau) the periodic spline through (phase, h), w(tau) linear between its points
    (tau_w in [0, 1), rising; periodic), on a uniform grid of _FINE phases. Raises IsfError on a negative or
    non-finite w, or w's phases out of order."""
    tau_w, w = np.asarray(tau_w, float), np.asarray(w, float)
    if tau_w.shape != w.shape or tau_w.ndim != 1 or len(tau_w) < 2:
        raise IsfError("a modulation needs two phases or more, a value for each")
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(tau_w))):
        raise IsfError("a modulation's value is not finite")
    if np.any(w < 0):
        raise IsfError("a modulation is negative")
    if np.any(np.diff(tau_w) <= 0) or tau_w[0] < 0 or tau_w[-1] >= 1:
        raise IsfError("a modulation's phases are not rising within 0 .. 1")
    s = _periodic(spline(phase, h))
    x = (np.arange(_FINE) + 0.5) / _FINE
    hx, wx = s(x), np.interp(x, tau_w, w, period=1.0)
    return float(np.mean(hx ** 2 * wx)), float(np.mean(hx * np.sqrt(wx)))


def entry_weights(folder, entry, column=None, ref=None, skip=2.0):
    """The ISF figures of one entry of a run folder's kicks.txt and wave.txt: {h_ms, h_mean, nkick, h_max, h_min,
    and, with a modulation (column of the wave, over ref, its value where the noise was taken), w_mean, h2w_mean
    (<h^2 w>) and hw_mean (<h sqrt(w)>); without, w is 1}. Negative parts of the modulation (a terminal current's
    displacement currents, where the device is off) count as 0."""
    folder = Path(folder)
    r = isf(folder / "kicks.txt", folder / "wave.txt", skip=skip)
    ph, h = entry_points(r, entry)
    out = {"nkick": int(len(ph)), "h_ms": mean_square(ph, h), "h_mean": mean(ph, h),
           "h_max": float(np.max(h)), "h_min": float(np.min(h))}
    if column is None:
        out.update(w_mean=1.0, h2w_mean=out["h_ms"], hw_mean=out["h_mean"])
        return out
    if not ref or not np.isfinite(ref):
        raise IsfError(f"the modulation {column} needs its value at the noise's point, not {ref}")
    cols = read_wave(folder / "wave.txt")
    starts, _, _ = read_kick_table(folder / "kicks.txt")
    tau, x = modulation(cols, starts[0], column)
    w = np.maximum(x / ref, 0.0)
    out["w_mean"] = float(np.mean(w))
    out["h2w_mean"], out["hw_mean"] = weighted_means(ph, h, tau, w)
    return out


def summary(folder, skip=2.0):
    """The ISF figures of a run folder's kicks.txt and wave.txt, as {name: number}: over the kicks of the first
    kick's charge (the nominal ones) h's mean and mean square over the cycle (h_mean_rad_per_c, h_ms_rad2_per_c2),
    the differential ones (hd_mean_rad_per_c, hd_ms_rad2_per_c2), h's largest and smallest point, the kicks'
    number and period, and the fits' largest residual (fit_rms_max_s); with kicks of another charge, their
    ratios of h to the nominal h at their phase (linearity_min, linearity_max)."""
    folder = Path(folder)
    r = isf(folder / "kicks.txt", folder / "wave.txt", skip=skip)
    into_p1 = np.asarray(r.entry) == 0
    if not into_p1[0]:
        raise IsfError(f"{folder}: the first kick is not into p1")
    nom = into_p1 & (np.abs(r.q / r.q[0] - 1) <= 1e-6)
    ph, h = r.phase[nom], r.h[nom]
    out = {"nkick_fit": int(np.count_nonzero(nom)), "period_s": float(np.mean(r.period)),
           "h_mean_rad_per_c": mean(ph, h), "h_ms_rad2_per_c2": mean_square(ph, h),
           "hd_mean_rad_per_c": diff_mean(ph, h), "hd_ms_rad2_per_c2": diff_mean_square(ph, h),
           "h_max_rad_per_c": float(np.max(h)), "h_min_rad_per_c": float(np.min(h)),
           "fit_rms_max_s": float(np.max(r.rms))}
    if not np.all(nom[into_p1]):
        sub = Isf(**{k: (np.asarray(v)[into_p1] if isinstance(v, np.ndarray) else v) for k, v in vars(r).items()})
        _, ratios = linearity(sub, r.q[0])
        out["linearity_min"], out["linearity_max"] = float(np.min(ratios)), float(np.max(ratios))
    return out
