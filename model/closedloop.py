"""The closed loop's response measured in the model: small phase tones on the reference, the ring's phase at each.

Method. From the locked state, the reference's phase carries TONES at once (each AMP_S of the reference's time,
about 5.8 degrees at 100 MHz, the lowest LOW_GAIN times that), 0.25 to 5 MHz, all whole multiples of 0.25 MHz, so
that the window of 8 us holds whole periods of every one (two of the lowest). The lowest, 0.25 MHz, lies below the
response's peak (0.38 to 0.48 MHz in the typical runs of 2026-12-21), so that the fitted peak lies between
measured points; a fit whose peak comes at or below the lowest tone is refused. The ring's phase (the model's
pherr, in ring cycles, over N: cycles of the reference) is read once a reference cycle, 1 ns before each nominal
edge, over the window. A least-squares fit of a sine and a cosine at every tone, with a line for what is left of
the settling, gives each tone's phasor in the output; over the reference's phasor it is the closed loop H(f) at
that tone.

Linearity: a second run with every tone at twice its amplitude (LIN_AMP_S for AMP_S) must give the same |H| at
LIN_TONE_HZ (the tone below the peak) within LIN_TOL_DB (linearity()); otherwise the figures are refused.

The -3 dB bandwidth and the peaking are read from the loop form fitted to those points:
    G(s) = e^(-s D) (k_i / s + k_p / (1 + s tau)) / s,   H = G / (1 + G)
(the dual-path loop of the design equations, with a delay D for the PFD's sampling), fitted to the complex
points by least squares (scipy.optimize.least_squares). The fit's largest misfit over the points, relative to
|H| there, is returned with it: a measurement whose form does not fit (over FIT_LIMIT) is refused.
"""

import math

import numpy as np

N = 20
F_REF = 100e6
TONES_HZ = (0.25e6, 0.5e6, 0.75e6, 1.0e6, 1.25e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 4.0e6, 5.0e6)
# 160 ps: the model's own disturbance (the edges' quantization on its time steps, the pumps' mismatch) is a few
# ps whatever the tones, so at 80 ps the points scattered by up to 6.5% of |H| about the loop form (typical, the
# ring with its bottom-plate resistors, 2026-12-20) and 40 ps doubled that; at 160 ps and 240 ps the fits
# missed by 0.9 to 2.0% and gave bandwidths within 0.6% of each other (docs/failures/model-tone-amplitude.md)
AMP_S = 160e-12
WINDOW_S = 8e-6
FIT_LIMIT = 0.05
# the linearity check: the tone below the peak, the second run's amplitude (every tone's doubled), and the largest
# difference of its |H| there: 0.1 dB, a tenth of the peaking's typical size and 7% of the peaking row's 1.5 dB
LIN_TONE_HZ = 0.25e6
LIN_AMP_S = 2 * AMP_S
LIN_TOL_DB = 0.1
# the lowest tone at LOW_GAIN x AMP_S (640 ps): the loop tracks there (|1 - H| about 0.14 in the design loop, so
# the pfd sees some 90 ps of it), and its point's share of the model's disturbance falls by four. At 160 ps, |H|
# at 0.25 MHz read 0.727 to 0.827 dB from three cold starts' locked states (the typical set with the samplers'
# clock-to-q at 0.51, 0.70 and 0.93 ns, 2026-12-21, model) and twice the amplitude moved it by up to 0.109 dB; at
# 640 ps it read 0.751 to 0.778 dB and twice that moved it by 0.004 to 0.030 dB
LOW_GAIN = 4


class LoopError(ValueError):
    """A record that a closed-loop figure can't be taken from."""


def tones(amp_s=AMP_S):
    """The tone list: (frequency in Hz, amplitude in seconds of the reference), the lowest at LOW_GAIN x amp_s."""
    return [(f, amp_s * (LOW_GAIN if f == min(TONES_HZ) else 1)) for f in TONES_HZ]


def phasors(t, x, freqs, trend=1):
    """Complex amplitudes c_i (x = sum Re(c_i e^(j w_i t)) + a polynomial of degree trend) by least squares."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2 * len(freqs) + trend + 2:
        raise LoopError("a tone fit needs a time and a signal of one length, longer than its unknowns")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise LoopError("a tone fit's record is not finite")
    tc = (t - t.mean()) / (t.max() - t.min())
    cols = []
    for f in freqs:
        cols += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    cols += [tc ** k for k in range(trend + 1)]
    a = np.column_stack(cols)
    sol, *_ = np.linalg.lstsq(a, x, rcond=None)
    return np.array([sol[2 * i] - 1j * sol[2 * i + 1] for i in range(len(freqs))])


def reference_phasors(tone_list, t_mod, f_ref=F_REF):
    """Phasors of the reference's phase (in reference cycles) for tones a sin(w (t - t_mod)), a in seconds."""
    return np.array([a * f_ref * np.exp(-1j * (math.pi / 2 + 2 * math.pi * f * t_mod)) for f, a in tone_list])


def transfer(t, out_cycles, tone_list, t_mod, f_ref=F_REF):
    """H at each tone: the output's phasor (reference cycles) over the reference's."""
    freqs = [f for f, _ in tone_list]
    return phasors(t, out_cycles, freqs) / reference_phasors(tone_list, t_mod, f_ref)


def loop_h(f, p):
    """H(f) of the loop form for p = (k_i, k_p, tau, D)."""
    ki, kp, tau, delay = p
    s = 2j * math.pi * np.asarray(f, float)
    g = np.exp(-s * delay) * (ki / s + kp / (1 + s * tau)) / s
    return g / (1 + g)


def fit(f, h):
    """(parameters, largest relative misfit) of the loop form fitted to the points H(f)."""
    from scipy.optimize import least_squares
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if f.shape != h.shape or len(f) < 4:
        raise LoopError("a loop fit needs four points or more")
    if not np.all(np.isfinite(h)):
        raise LoopError("a response point is not finite")
    # start: crossover about where |H| falls through 0.7, zero a sixth of it, ripple pole six times it
    below = np.nonzero(np.abs(h) < 0.7)[0]
    fc = f[below[0]] / 1.5 if len(below) else f[-1]
    wc = 2 * math.pi * fc
    x0 = np.log([wc * wc / 6, wc, 1 / (6 * wc), 1e-9])

    def resid(x):
        d = (loop_h(f, np.exp(x)) - h) / np.maximum(np.abs(h), 0.05)
        return np.concatenate([d.real, d.imag])

    sol = least_squares(resid, x0, bounds=(np.log([1e6, 1e3, 1e-12, 1e-12]), np.log([1e18, 1e10, 1e-5, 2e-8])))
    p = np.exp(sol.x)
    misfit = float(np.max(np.abs(loop_h(f, p) - h) / np.abs(h)))
    return p, misfit


def bandwidth(p, f_lo=1e4, f_hi=1e8, points=20000):
    """(-3 dB bandwidth in Hz, peaking in dB) of the loop form p."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    mag = np.abs(loop_h(f, p))
    below = np.nonzero(mag < 10 ** (-3 / 20))[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the fitted loop has no -3 dB point in the range")
    k = below[0]
    lo, hi = math.log10(f[k - 1]), math.log10(f[k])
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(loop_h(10 ** mid, p)) >= 10 ** (-3 / 20) else (lo, mid)
    return 10 ** ((lo + hi) / 2), max(0.0, 20 * math.log10(mag.max()))


def peak(p, f_lo=1e4, f_hi=1e8, points=20000):
    """(frequency in Hz, peaking in dB) of the largest |H| of the loop form p; (None, 0) when |H| never exceeds 1."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    mag = np.abs(loop_h(f, p))
    k = int(np.argmax(mag))
    if mag[k] <= 1:
        return None, 0.0
    return float(f[k]), float(20 * math.log10(mag[k]))


def linearity(res_a, res_b, f=LIN_TONE_HZ, tol_db=LIN_TOL_DB):
    """|H| at tone f of run b less that of run a, in dB (two runs' measure() dicts at two amplitudes); raises
    LoopError when it is over tol_db in size or a run lacks the tone."""
    def at(res):
        hit = [db for fr, db in res["points"] if abs(fr - f) < 1e-3 * f]
        if len(hit) != 1:
            raise LoopError(f"a tone run has no point at {f / 1e6:g} MHz")
        return hit[0]
    diff = at(res_b) - at(res_a)
    if not math.isfinite(diff) or abs(diff) > tol_db:
        raise LoopError(f"|H| at {f / 1e6:g} MHz moves by {diff:.3g} dB between the two tone amplitudes "
                        f"(more than {tol_db:g} dB: the loop is not linear there)")
    return diff


def sample_before_edges(t, x, first_edge, t0, t1, f_ref=F_REF, before=1e-9):
    """(times, values) of x 'before' ahead of each nominal reference edge first_edge + k / f_ref in [t0, t1]."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    k0 = math.ceil((t0 - first_edge) * f_ref - 1e-9)
    k1 = math.floor((t1 - first_edge) * f_ref + 1e-9)
    tk = first_edge + np.arange(k0, k1 + 1) / f_ref - before
    if len(tk) < 2 or tk[0] < t[0] or tk[-1] > t[-1]:
        raise LoopError("the window lies outside the record")
    span = (t >= tk[0] - 1 / f_ref) & (t <= tk[-1])
    if not (np.all(np.isfinite(x[span])) and np.all(np.diff(t) > 0)):
        raise LoopError("the record is not finite over the window, or its time does not rise")
    return tk, np.interp(tk, t, x)


def measure(t, pherr, tone_list, t_mod, first_edge, t0, t1):
    """Closed-loop figures from a run: dict with bw_hz, peaking_db, misfit, points (f, |H| dB)."""
    tk, ph = sample_before_edges(t, pherr, first_edge, t0, t1)
    h = transfer(tk, ph / N, tone_list, t_mod)
    freqs = np.array([f for f, _ in tone_list])
    p, misfit = fit(freqs, h)
    if misfit > FIT_LIMIT:
        raise LoopError(f"the loop form misses a measured point by {100 * misfit:.3g}% of |H|")
    bw, peaking = bandwidth(p)
    f_peak, _ = peak(p)
    if f_peak is not None and f_peak <= freqs.min():
        raise LoopError(f"the fitted response peaks at {f_peak / 1e6:.3g} MHz, at or below the lowest tone "
                        f"({freqs.min() / 1e6:g} MHz): no measured point lies below the peak")
    return {"bw_hz": bw, "peaking_db": peaking, "peak_hz": f_peak, "misfit": misfit, "fit": p,
            "points": [(f, 20 * math.log10(abs(x))) for f, x in zip(freqs, h)]}
