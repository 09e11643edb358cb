"""The loop run's figures, from the edge times and waveforms that benches/loop.sp writes.

Phase error at the PFD: for each rising edge of ref, the nearest rising edge of fb; the error is
t_fb - t_ref (positive: the divided clock is late, and the pump pushes up). Every function refuses an input it
can't measure (WaveError): no edges, a window with no edge, an output with no pulses.
"""

import numpy as np

from .waves import WaveError, pulses

T_REF = 10e-9
T_OUT = 500e-12


def phase_errors(t_ref, t_fb, t_ref_period=T_REF):
    """(ref edge times, t_fb - t_ref) for every ref edge that has an fb edge within half a reference period."""
    t_ref, t_fb = np.asarray(t_ref, float), np.asarray(t_fb, float)
    if len(t_ref) == 0 or len(t_fb) == 0:
        raise WaveError("phase errors need edges of both ref and fb")
    k = np.clip(np.searchsorted(t_fb, t_ref), 1, len(t_fb) - 1) if len(t_fb) > 1 else np.zeros(len(t_ref), int)
    nearest = t_fb[k]
    if len(t_fb) > 1:
        earlier = t_fb[k - 1]
        nearest = np.where(np.abs(earlier - t_ref) < np.abs(nearest - t_ref), earlier, nearest)
    errors = nearest - t_ref
    keep = np.abs(errors) < t_ref_period / 2
    return t_ref[keep], errors[keep]


def start_error(t_ref, errors):
    """|error| at the first reference edge that has an fb partner."""
    if len(errors) == 0:
        raise WaveError("no reference edge has an fb edge near it")
    return abs(float(errors[0]))


def window_error(t_ref, errors, t_from, t_to, cycles):
    """Largest |error| over the reference edges in [t_from, t_to); there must be `cycles` of them."""
    t_ref, errors = np.asarray(t_ref, float), np.asarray(errors, float)
    inside = (t_ref >= t_from) & (t_ref < t_to)
    if inside.sum() != cycles:
        raise WaveError(f"{inside.sum()} reference edges with an fb partner lie in the window, not {cycles}")
    return float(np.max(np.abs(errors[inside])))


def min_pulse_pct(t, outputs, t_from, period=T_OUT, least=10):
    """Narrowest high or low pulse of any output (a dict of name: differential signal), as % of period.

    Only pulses that start at or after t_from count; each output needs `least` whole pulses of each kind there.
    """
    if not outputs:
        raise WaveError("no output to measure")
    t = np.asarray(t, float)
    worst = None
    for name, x in outputs.items():
        x = np.asarray(x, float)
        keep = t >= t_from
        highs, lows = pulses(t[keep], x[keep], 0.0)
        if len(highs) < least or len(lows) < least:
            raise WaveError(f"{name}: fewer than {least} whole pulses after {t_from:g} s")
        narrowest = min(highs.min(), lows.min())
        worst = narrowest if worst is None else min(worst, narrowest)
    return 100.0 * worst / period


def mean_power(t, powers, t_from, t_to):
    """Time average over [t_from, t_to] of the sum of the given instantaneous powers (arrays, W)."""
    t = np.asarray(t, float)
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 2:
        raise WaveError("the power window holds fewer than two time points")
    total = np.sum([np.asarray(p, float) for p in powers], axis=0)
    return float(np.trapezoid(total[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
