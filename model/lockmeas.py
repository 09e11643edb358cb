"""The loop run's figures, from the edge times and waveforms that benches/loop.sp writes.

Phase error at the PFD: for each rising edge of ref, the nearest rising edge of fb; the error is
t_fb - t_ref (positive: the divided clock is late, and the pump pushes up). Every function refuses an input it
can't measure (WaveError): no edges, a window with no edge, an output with no pulses.
"""

import numpy as np

from .waves import WaveError, crossings, pulses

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


def trend(t_ref, errors, t_from, t_to, cycles, period=T_REF):
    """Drift of the error over a window: the least-squares line's change over the window's edges (s), from the
    reference edges in [t_from, t_to), of which there must be `cycles` (a settled loop has none)."""
    t_ref, errors = np.asarray(t_ref, float), np.asarray(errors, float)
    inside = (t_ref >= t_from) & (t_ref < t_to)
    if inside.sum() != cycles or cycles < 3:
        raise WaveError(f"{inside.sum()} reference edges lie in the trend's window, not {cycles} (3 or more)")
    slope = np.polyfit(t_ref[inside] / period, errors[inside], 1)[0]
    return float(slope * (cycles - 1))


def first_rise(t, x, level, after):
    """Time of x's first rising crossing of level after `after`; WaveError when there is none."""
    rises = crossings(t, x, level, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise WaveError(f"no rising crossing of {level:g} after {after:g} s")
    return float(rises[0])


def flag_periods(t, flag, vdd, t_last_edge, period=T_REF):
    """Reference periods from the reference's last edge to the flag's first rise after it."""
    return (first_rise(t, flag, vdd / 2, t_last_edge) - t_last_edge) / period


def step_agreement(model_errors, errors, before, count, step):
    """Largest difference of the model's error from the transistors', each taken from its own value at edge
    `before` (the last edge before the step), over the `count` edges after it, as a share of the step (%)."""
    m, e = np.asarray(model_errors, float), np.asarray(errors, float)
    if len(m) < before + 1 + count or len(e) < before + 1 + count:
        raise WaveError(f"the agreement needs {before + 1 + count} edges of each run "
                        f"(model {len(m)}, transistors {len(e)})")
    if step == 0:
        raise WaveError("the step is zero")
    sel = slice(before + 1, before + 1 + count)
    diff = (m[sel] - m[before]) - (e[sel] - e[before])
    return float(100 * np.max(np.abs(diff)) / abs(step))


def spur_dbc(t, x, t_from, t_to, carrier, offset, step=2.5e-12):
    """Larger sideband at carrier +- offset over the carrier, in dBc, of x over [t_from, t_to] (Hann window,
    each tone's power summed over its bin and the two beside it). The window should span whole periods of the
    offset; it needs two bins or more between the carrier and a sideband."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    span = t_to - t_from
    if span <= 0 or t_from < t[0] or t_to > t[-1]:
        raise WaveError("the spur's window lies outside the waveform")
    bins = offset * span
    if bins < 3 or 1 / step < 2.5 * (carrier + offset):
        raise WaveError("the spur's window is too short for its offset, or the step too long for its carrier")
    n = int(round(span / step))
    tu = t_from + np.arange(n) * span / n
    xu = np.interp(tu, t, x)
    spec = np.abs(np.fft.rfft((xu - xu.mean()) * np.hanning(n))) ** 2
    df = 1 / span

    def power(f):
        k = int(round(f / df))
        return float(spec[max(k - 1, 0):k + 2].sum())
    c = power(carrier)
    if c <= 0:
        raise WaveError("no carrier in the spur's window")
    side = max(power(carrier - offset), power(carrier + offset))
    return float(10 * np.log10(max(side, 1e-300) / c))
