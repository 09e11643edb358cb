"""The generator of this case: a synthetic run folder of the mpd bench, as benches/mpd.sp writes it.

The case is a ring at 2.02 GHz (the row's 1% offset above N x f_ref = 2.0 GHz) sampled by ten ideal samplers:
  mpd_codes.txt  time and v(q0) .. v(q9), 33 samples 10 ns apart from 30.0123 ns (off the ring's tenth
                 boundaries, as a real reference edge is), each bit 0 or 1.2 V;
  mpd_p0.txt     time, v(p0) and v(p5) as triangles between 2.1 and 2.5 V, written at their corners (linear
                 between, so that p0 - p5 crosses zero at the ring's exact edge times), from 1 ns before the
                 first sample to 1 ns after the last.
Sampler k's bit is the sign of sin(2 pi (f t - k/10)): pk lags p0 by k tenths of a period (the ring's phase
order) and p(k+5) is pk's complement. tests/test_mpd.py uses these functions for its synthetic runs and checks
that this script gives the stored files byte for byte.

Usage: python3 tests/cases/mpd_2g02/generate.py [FOLDER]   (default: this case's folder)
"""

import sys
from pathlib import Path

import numpy as np

FREQ = 2.02e9
T0 = 30.0123e-9
T_REF = 10e-9
CYCLES = 32


def ring_codes(freq, cycles=CYCLES, t0=T0, lead=False):
    """Codes of ten samplers of a ring at freq, at cycles + 1 reference edges T_REF apart from t0.

    pk lags p0 by k tenths of a period, or leads it when lead is set; p(k+5) is the complement of pk, so
    sampler k's bit is pk's sign.
    """
    t = t0 + T_REF * np.arange(cycles + 1)
    k = np.arange(10) * (-1 if lead else 1)
    return (np.sin(2 * np.pi * (freq * t[:, None] - k[None, :] / 10)) > 0).astype(int)


def write_codes(path, codes, t0=T0, spacing=T_REF, vdd=1.2, names=None):
    """A wrdata file of the codes: time, then one column a sampler (0 or vdd)."""
    names = names or [f"v(q{k})" for k in range(10)]
    lines = [" time " + " ".join(names)]
    for i, code in enumerate(codes):
        lines.append(f" {t0 + i * spacing:.12e} " + " ".join(f"{vdd * b:.6e}" for b in code))
    Path(path).write_text("\n".join(lines) + "\n")


def write_p0(path, freq, t_start, t_stop, swing=0.4, vdd25=2.5, outside=None, window=None):
    """p0 and p5 of a ring at freq as triangles written at their corners; p0 - p5 rises through zero where
    freq * t is whole.

    With outside and window = (ta, tb), the ring runs at freq only inside the window and at outside before and
    after it (its phase continuous, the triangles written at the window's ends too), so that only the window's
    edges give freq.
    """
    half = 0.5 / freq
    if outside is None:
        corners = np.arange(np.floor(t_start / half) - 1, np.ceil(t_stop / half) + 2) * half + half / 2
        sign = np.where(np.round((corners - half / 2) / half) % 2 == 0, 1.0, -1.0)
        p0 = vdd25 - swing / 2 + sign * swing / 2
        p5 = vdd25 - swing / 2 - sign * swing / 2
    else:
        ta, tb = window

        def phase(t):
            return freq * np.clip(t, ta, tb) + outside * (np.minimum(t, ta) - ta + np.maximum(t, tb) - tb)

        def time(ph):
            inside = ta + (ph - freq * ta) / freq
            before = ta + (ph - freq * ta) / outside
            after = tb + (ph - freq * tb) / outside
            return np.where(ph < freq * ta, before, np.where(ph > freq * tb, after, inside))

        m = np.arange(np.floor(2 * phase(t_start)) - 1, np.ceil(2 * phase(t_stop)) + 2)
        corners = np.unique(np.r_[time(m / 2 + 0.25), ta, tb])
        high = np.abs(1 - 2 * ((phase(corners) - 0.25) % 1))      # 1 at a quarter period, 0 at three
        p0 = vdd25 - swing + swing * high
        p5 = vdd25 - swing * high
    lines = [" time v(p0) v(p5)"] + [f" {t:.15e} {a:.9e} {b:.9e}" for t, a, b in zip(corners, p0, p5)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_run(folder, freq=FREQ, t0=T0, bubble_at=None, outside=None, margin=1e-9):
    """A run folder: the codes 10 ns apart from t0 and p0/p5 from margin before them to margin after.

    bubble_at: (sample, bit) to flip; outside: the ring's frequency before and after the codes' window.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = ring_codes(freq, t0=t0)
    if bubble_at is not None:
        codes[bubble_at] ^= 1
    write_codes(folder / "mpd_codes.txt", codes, t0=t0)
    t_last = t0 + CYCLES * T_REF
    window = None if outside is None else (t0, t_last)
    write_p0(folder / "mpd_p0.txt", freq, t0 - margin, t_last + margin, outside=outside, window=window)
    return folder


if __name__ == "__main__":
    write_run(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
