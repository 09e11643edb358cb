"""The multiphase phase detector's reading: ten sampler bits to a ring phase, phase steps to a frequency.

The method is that of J. Hsu and C. Su, "Timing Jitter and Modulation Profile Extraction for
Spread-Spectrum Clocks" (IEEE Transactions on Instrumentation and Measurement, 2010), Section II:
ten samplers clocked by the reference take the ten ring phases as a thermometer code, the code gives
the ring's phase at the reference edge to a tenth of a ring period, and the phase's step from one
reference cycle to the next is unwrapped and accumulated. The logic's decoder must agree with this one.

Code order. Sampler k samples the pair pk, p(k+5) and gives q_k = 1 when pk is above p(k+5). The ring's
phases are in phase order: p(k+1) lags pk by a tenth of the ring period (each stage's output follows
its input), so pk(t) = p0(t - k*T/10), and p(k+5) is the complement of pk. With phi the phase of p0 in
tenths of a period since its last rising crossing, q_k = 1 exactly while phi - k (mod 10) lies in
(0, 5): a valid code is a rotation of 1111100000, its ones are q_(m-4) .. q_m (indices mod 10), and
the decoded phase is m = floor(phi), the index of the one that a zero follows (q_m = 1, q_(m+1) = 0).

Sign convention. A ring faster than N * f_ref gains phase on the reference: its code rises from one
reference cycle to the next, by 10 * (f * T_ref - N) tenths a cycle (+2 a cycle at 2.02 GHz, -2 at
1.98 GHz). A ring whose phases ran the other way would read the mirror frequency about N * f_ref.

Bubbles. A code that is not one of the ten rotations of 1111100000 is a bubble (a sampler resolved
wrongly near a crossing, or its pair's offset made both halves agree). It is read as the rotation
nearest in Hamming distance; where two or more are equally near, the lowest phase number among them.
A bubble moves a reading by at most one tenth. A code more than MAX_BUBBLE_BITS bits from every rotation
is refused (MpdError): it is no ring's code.

Unwrapping. A step is taken modulo 10 into -4 .. +5: a step of more than 5 tenths is the wrap. The
reading is right while the ring is between N * f_ref - 40 MHz and N * f_ref + 50 MHz (a true step of
-4 to +5 tenths a cycle at f_ref = 100 MHz).

Frequency. Over M reference cycles (M + 1 codes) the ring makes N*M whole periods and acc/10 more, so
f = (N*M + acc/10) / (M * T_ref). Each reading is a floor, so the accumulated phase is within one tenth
of the truth and, with no bubble, |f - f_true| < 0.1 / (M * T_ref): 312.5 kHz over 32 cycles.
"""

import numpy as np

from model import waves

PHASES = 10
N = 20
T_REF = 10e-9
MAX_BUBBLE_BITS = 2

# ROTATIONS[m] is the valid code of phase m: ones at q_(m-4) .. q_m.
ROTATIONS = np.array([[1 if (m - k) % PHASES < PHASES // 2 else 0 for k in range(PHASES)]
                      for m in range(PHASES)])


class MpdError(ValueError):
    """A code, a record or a level that the MPD reading can't use."""


def _code(code):
    code = np.asarray(code)
    if code.shape != (PHASES,):
        raise MpdError(f"a code is {PHASES} bits q0..q9, not shape {code.shape}")
    if not np.all((code == 0) | (code == 1)):
        raise MpdError(f"a code's bits are 0 or 1, not {code.tolist()}")
    return code.astype(int)


def decode(code):
    """The phase (0..9, tenths of a ring period) of a code q0..q9, and whether it was a bubble."""
    code = _code(code)
    distance = np.sum(ROTATIONS != code, axis=1)
    phase = int(np.argmin(distance))          # the first of the nearest: the lowest phase number
    if distance[phase] > MAX_BUBBLE_BITS:
        raise MpdError(f"code {code.tolist()} is {distance[phase]} bits from every ring code")
    return phase, bool(distance[phase] > 0)


def decode_all(codes):
    """Phases of a record of codes (rows q0..q9), and the number of bubbles among them."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[1] != PHASES:
        raise MpdError(f"a record is rows of {PHASES} bits, not shape {codes.shape}")
    read = [decode(code) for code in codes]
    return np.array([phase for phase, _ in read], dtype=int), sum(bubble for _, bubble in read)


def steps(phases):
    """Unwrapped phase steps from each code to the next, in tenths: -4 .. +5."""
    phases = np.asarray(phases)
    if phases.ndim != 1 or len(phases) < 2:
        raise MpdError("steps need two phases or more")
    if not np.all((phases >= 0) & (phases < PHASES) & (phases == np.round(phases))):
        raise MpdError(f"a phase is a whole number of tenths 0..9, not {phases.tolist()}")
    step = np.diff(phases.astype(int)) % PHASES
    return np.where(step > PHASES // 2, step - PHASES, step)


def accumulate(phases):
    """The accumulated phase from the first code to the last, in tenths of a ring period."""
    return int(np.sum(steps(phases)))


def frequency(phases, n=N, t_ref=T_REF):
    """The ring's mean frequency over the M = len(phases) - 1 reference cycles of a record, in Hz."""
    if not (n > 0 and t_ref > 0):
        raise MpdError("N and T_ref are positive")
    m = len(phases) - 1
    return (n * m + accumulate(phases) / PHASES) / (m * t_ref)


def bound(cycles, t_ref=T_REF):
    """The quantisation bound of a reading over this many reference cycles, in Hz (no bubble)."""
    return 1.0 / (PHASES * cycles * t_ref)


def bits(volts, vdd, margin=0.25):
    """Logic bits of sampled CMOS levels: 1 above (1 - margin) * vdd, 0 below margin * vdd, else refused."""
    volts = np.asarray(volts, float)
    if not vdd > 0:
        raise MpdError("vdd is positive")
    high, low = volts > (1 - margin) * vdd, volts < margin * vdd
    if not np.all(high | low):
        raise MpdError(f"a sampled level is neither low nor high: {volts[~(high | low)].tolist()} V")
    return high.astype(int)


def read_codes(path, vdd, t_ref=T_REF):
    """Sample times and codes (rows q0..q9) of a wrdata file with columns time, q0 .. q9.

    The samples must be one reference period apart (to 1 ps); a file that is missing, garbled, has
    another set of columns or an unresolved level raises.
    """
    data = waves.read(path)
    names = [name for name in data if name != "time"]
    want = [f"q{k}" for k in range(PHASES)]
    if [name.removeprefix("v(").removesuffix(")") for name in names] != want:
        raise MpdError(f"{path}: the columns are time and {' '.join(want)}, not {' '.join(names)}")
    times = data["time"]
    if not np.allclose(np.diff(times), t_ref, rtol=0, atol=1e-12):
        raise MpdError(f"{path}: the samples are not one reference period ({t_ref:g} s) apart")
    codes = np.column_stack([bits(data[name], vdd) for name in names])
    return times, codes
