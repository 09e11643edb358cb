"""The logic's calibration by its own rules: the band search and the bandwidth trim of opphase_ctrl, from the ring's
frequencies.

This module mirrors logic/opphase_seq.sv ("The logic: opphase_ctrl", The sequence, steps 2 and 3), decision by
decision, so that a bench that knows the ring's frequencies can say which band and pc the logic would choose
without running the logic's cold start. Its integer rules are the RTL's (tests/test_calibration.py runs the RTL's
decisions in Icarus on the same inputs and compares them case by case); what the RTL reads from the ring (a count
of clk half-periods, an MPD reading) is formed here from a frequency as the logic's window would read it:

  count(f)     the band search's count: clk (f / N) half-periods over BCNT_CYC = 64 reference cycles, 128 at
               2.0 GHz, one count 15.625 MHz. The logic's count of a ring at f is the floor or the ceiling of
               count_exact(f) = 2 BCNT_CYC f / (N F_REF), as the window's start falls; count() gives the nearer
               of the two (the more likely reading), and band_margin() says how many counts the search's choice
               is from another.
  reading(f)   the trim's MPD reading over TRD_CYC = 64 cycles, in tenths of a ring period: the codes the samplers
               would give at each reference edge (phase 0.5 tenth at the window's first edge), the steps from
               code to code taken modulo 10 into -4 .. +5 and summed, as the logic's accumulator does. For a ring
               within 2% of 2.0 GHz (under 4 tenths a cycle) that is round(10 TRD_CYC (f / F_REF - N)), 163.2
               a tap at 0.85 GHz/V; beyond 2.5% it aliases as the logic's does. h5: a step of +5 seen in the window
               (the logic's win_h5). The reading's own count is count(f).

The readings' odds. The logic's window starts at the first clk edge after a reference edge, so a count is not one
number but two or three as that phase falls: count_odds(f) gives each with its probability for a start phase
spread evenly over a clk period, clk's two edges 40% of its period apart (div5's two high cycles of five); the mean
is count_exact(f). An MPD reading within 2% of 2.0 GHz is the floor or the ceiling of its exact value
64 x 10 (f / F_REF - N) as the ring's phase at the window's first edge falls (reading_odds; beyond 2% the aliased
reading() alone). odds() carries these through the logic's decisions (every path of the band search and of the
trim's walk, each reading independent of the others) and gives the probability of each band, and of each pc in a
band; the bench takes the most probable band and, in it, the most probable pc, and prints their odds: a choice
near a boundary is one the logic makes either way.

The decisions (each as the RTL makes it, with the RTL's widths where they bear):
  band         from band 7 towards band 0, the first band whose count is 128 or more brackets 2.0 GHz with the
               band before it; of the two the one whose count is nearer 128 (128 - c_prev < c - 128 takes the
               slower band before it; a tie takes the faster); band 0 if it is reached below 128.
  start tap    k0 = 7 + floor((5 (128 - c) + 4) / 8), held to 0 .. 15 (c the chosen band's count).
  walk         read the tap; a reading is trusted when |R - 100 (c - 128)| <= 300 (c its own count); its sign
               (at or above 2.0 GHz) is R >= 0 when trusted, else the count's (c > 128; R >= 0 when c is 128).
               Two adjacent taps with trusted readings of opposite sign end the walk (k_lo the lower, the gain
               R(k_lo + 1) - R(k_lo)); otherwise step one tap towards 2.0 GHz; cal_fail when the step would leave
               0 .. 15 or 16 readings are spent.
  trim         gain <= 0: cal_fail (CAL[15]). A reading beyond 4 TRD_CYC = 256 tenths or with a step of +5 in
               the pair: cal_fail (CAL[14]). 5 TRIM_NUM < 16 gain or 4 TRIM_NUM > 95 gain (TRIM_NUM / gain below
               3.2 or above 23.75): cal_fail (CAL[15]). Otherwise q = min(20, floor((2 TRIM_NUM + gain) / (2
               gain))), round(TRIM_NUM / gain) with halves up, by the RTL's subtraction; pc = q - 4, held to 0
               below q = 4 and to 15 above q = 19 with CAL[13] (the clamp).
  close tap    the tap of the pair whose reading is nearer 0 (ties to k_lo): the logic closes the loop there.
A missing frequency, a non-finite one or one that is not positive raises CalibrationError.
"""

import math
from dataclasses import dataclass, field

F_REF = 100e6
N = 20
F_OUT = F_REF * N
BCNT_CYC = 64             # the band search's count: reference cycles
TRD_CYC = 64              # M: the trim's reading: reference cycles
CT = 2 * BCNT_CYC         # the count at 2.0 GHz (half-periods of clk)
CM = 2 * TRD_CYC
TAP2 = 4 * TRD_CYC        # a trim tap within 2% of 2.0 GHz reads within this many tenths
VALID_TENTHS = 300        # a reading agrees with its count within this many tenths
MID_TAP = 7               # the band search's tap
TAPS = 16
MAX_READS = 16
TRIM_NUM = 2300           # TRIM_NUM's reset value (logic/opphase_ctrl.sv, TRIM_NUM_RESET)
BANDS = 8
PHASE0 = 0.5              # the ring's phase at the reading's first edge, tenths
DUTY = 0.4                # clk's high share: div5 is high two input cycles of five


class CalibrationError(ValueError):
    """A frequency that a count or a reading can't be taken from, or a decision without its inputs."""


def tap_voltage(k, vdd):
    """The ladder's tap k (V) at the corner's 1.2 V supply: vdd x (0.3125 + 0.025 k) (the logic's port table)."""
    if not 0 <= k < TAPS:
        raise CalibrationError(f"tap {k} is not one of the ladder's 0 .. {TAPS - 1}")
    return vdd * (0.3125 + 0.025 * k)


def _frequency(f):
    f = float(f)
    if not (math.isfinite(f) and f > 0):
        raise CalibrationError(f"a ring frequency of {f!r} Hz is not a finite positive number")
    return f


def count_exact(f):
    """clk half-periods over BCNT_CYC reference cycles for a ring at f (Hz): 128 at 2.0 GHz."""
    return 2 * BCNT_CYC * _frequency(f) / (N * F_REF)


def count(f):
    """The band search's count for a ring at f (Hz): the nearer whole number of count_exact(f), halves up."""
    return math.floor(count_exact(f) + 0.5)


def band_margin(f_search):
    """How many counts the band search's choice is from another (counts, real): the least of the first band at or
    above CT's exact count less CT - 0.5, CT - 0.5 less the count of the band before it, and the difference of the
    two's distances from CT (the nearer band's rule), from {band: Hz} of the bands the search counts. A margin
    under 1 is a choice that the count's +-1 may turn."""
    counts = {b: count(f) for b, f in f_search.items()}
    bands = searched_bands(counts)
    x = {b: count_exact(f_search[b]) for b in bands}
    last = bands[-1]
    if x[last] < CT - 0.5:                  # band 0 below: nothing else to choose
        return CT - 0.5 - x[last]
    margins = [x[last] - (CT - 0.5)]
    if len(bands) > 1:
        before = bands[-2]
        margins += [CT - 0.5 - x[before], abs((x[last] - CT) - (CT - x[before]))]
    return min(margins)


def count_odds(f, duty=DUTY):
    """{count: probability} of the band search's count of a ring at f (Hz): the clk edges in the window from the
    first edge after a reference edge to the first edge after the reference edge BCNT_CYC cycles later, for a start
    phase spread evenly over a clk period whose two edges are duty of it apart."""
    periods = BCNT_CYC * _frequency(f) / (N * F_REF)     # clk periods in the window (64 at 2.0 GHz)
    rho = periods - math.floor(periods)

    def edges(u):                   # clk edges at or before u (periods), edges at 0 and duty of each period
        return 2 * math.floor(u) + (1 if u - math.floor(u) >= duty else 0)
    cuts = sorted({0.0, duty % 1.0, (1.0 - rho) % 1.0, (1.0 - rho + duty) % 1.0, 1.0})
    out = {}
    for a, b in zip(cuts, cuts[1:]):
        if b - a <= 0:
            continue
        u = (a + b) / 2
        c = edges(u + periods) - edges(u)
        out[c] = out.get(c, 0.0) + (b - a)
    return {c: q for c, q in out.items() if q > 1e-9}


def reading_odds(f, cycles=TRD_CYC):
    """{(R, h5): probability} of the trim's MPD reading of a ring at f (Hz): within 2% of 2.0 GHz (under 4 tenths a
    reference cycle) the floor and the ceiling of 10 cycles (f / F_REF - N), weighted by how far the exact value lies
    from each, and no step of +5; beyond it reading() alone (the aliased reading, probability 1)."""
    move = 10.0 * (_frequency(f) / F_REF - N)
    if abs(move) >= 4:
        return {reading(f, cycles): 1.0}
    x = cycles * move
    lo = math.floor(x)
    frac = x - lo
    out = {(lo, False): 1.0 - frac, (lo + 1, False): frac}
    return {k: q for k, q in out.items() if q > 1e-9}


def reading(f, cycles=TRD_CYC, phase0=PHASE0):
    """(R, h5): the MPD reading over `cycles` reference cycles of a ring at f (Hz), in tenths of a ring period,
    as the logic's unwrap sums it (steps modulo 10 into -4 .. +5), and whether a step of +5 was seen."""
    move = 10.0 * (_frequency(f) / F_REF - N)         # tenths a reference cycle
    code = math.floor(phase0) % 10
    total, h5 = 0, False
    for k in range(1, cycles + 1):
        new = math.floor(phase0 + k * move) % 10
        step = (new - code) % 10
        if step > 5:
            step -= 10
        h5 = h5 or step == 5
        total += step
        code = new
    return total, h5


def trusted(r, c):
    """(valid, sign) of a reading R with its count c: the logic's rd_valid and rd_sign (at or above 2.0 GHz)."""
    valid = abs(r - 100 * (c - CM)) <= VALID_TENTHS
    if valid:
        sign = r >= 0
    elif c != CM:
        sign = c > CM
    else:
        sign = r >= 0
    return valid, sign


def band_step(band, c, c_prev=None, have_prev=False):
    """One band count's end, as the RTL's state S_BCNT takes it: ("stop", chosen band, its count) or ("next", the
    band to count next, None). c: this band's count; c_prev: the band before it (band + 1), when have_prev."""
    c = int(c)
    if c >= CT or band == 0:
        if have_prev and c >= CT and (CT - int(c_prev)) < (c - CT):
            return "stop", band + 1, int(c_prev)
        return "stop", band, c
    return "next", band - 1, None


def choose_band(counts):
    """(band, its count) that the search chooses, from {band: count} of the bands it counts (7 down to the first at
    or above CT); raises CalibrationError when a band the search reaches has no count."""
    band, c_prev, have_prev = BANDS - 1, None, False
    while True:
        if band not in counts:
            raise CalibrationError(f"the band search reaches band {band}, which has no count")
        what, chosen, c_sel = band_step(band, counts[band], c_prev, have_prev)
        if what == "stop":
            return chosen, c_sel
        c_prev, have_prev, band = int(counts[band]), True, chosen


def searched_bands(counts):
    """The bands the search counts, in its order, up to the first whose count is CT or more (or band 0)."""
    out = []
    for band in range(BANDS - 1, -1, -1):
        if band not in counts:
            raise CalibrationError(f"the band search reaches band {band}, which has no count")
        out.append(band)
        if int(counts[band]) >= CT:
            break
    return out


def start_tap(c):
    """The trim's start tap from the chosen band's count c: 7 + floor((5 (128 - c) + 4) / 8), held to 0 .. 15."""
    k = MID_TAP + ((5 * (CT - int(c)) + 4) >> 3)
    return min(TAPS - 1, max(0, k))


@dataclass
class Trim:
    """The trim's outcome: pc (None on cal_fail), its clamp, cal_fail and its reason ('gain', 'tap', 'walk')."""
    gain: int
    quotient: float           # TRIM_NUM / gain (nan for a gain that is not positive)
    q: int = None             # round(TRIM_NUM / gain), as the subtraction gives it (at most 20)
    pc: int = None
    clamped: bool = False
    cal_fail: bool = False
    reason: str = None


def trim(gain, r_lo=0, r_hi=0, h_lo=False, h_hi=False, trim_num=TRIM_NUM):
    """The trim's decision from the pair's gain reading and readings (tenths; h_lo, h_hi: a step of +5 seen),
    at TRIM_NUM trim_num, as the RTL's state S_DIV takes it."""
    gain, trim_num = int(gain), int(trim_num)
    quotient = trim_num / gain if gain > 0 else math.nan
    if gain <= 0:
        return Trim(gain, quotient, cal_fail=True, reason="gain")
    if abs(r_lo) > TAP2 or abs(r_hi) > TAP2 or h_lo or h_hi:
        return Trim(gain, quotient, cal_fail=True, reason="tap")
    g = gain & 0x7FFF
    if 5 * trim_num < 16 * g or 4 * trim_num > 95 * g:
        return Trim(gain, quotient, cal_fail=True, reason="gain")
    q = min(20, (2 * trim_num + gain) // (2 * gain))
    if q < 4:
        return Trim(gain, quotient, q, 0, clamped=True)
    if q > 19:
        return Trim(gain, quotient, q, 15, clamped=True)
    return Trim(gain, quotient, q, q - 4)


@dataclass
class Calibration:
    """What the logic's calibration chooses from the ring's frequencies (calibrate())."""
    band: int
    count: int                # the chosen band's count
    counts: dict              # {band: count} of the bands the search counted
    k0: int                   # the trim's start tap
    reads: list = field(default_factory=list)    # [(tap, R, h5, count)] in the walk's order
    k_lo: int = None
    r_lo: int = None
    r_hi: int = None
    trim: Trim = None
    close_tap: int = None

    @property
    def cal_fail(self):
        return self.trim is None or self.trim.cal_fail

    @property
    def pc(self):
        return None if self.trim is None else self.trim.pc


def walk(f_tap, k0, trim_num=TRIM_NUM):
    """The trim's walk from tap k0 in the chosen band, f_tap(k) the ring's frequency at tap k (Hz); returns
    (reads, k_lo, r_lo, r_hi, Trim); k_lo is None and the Trim a 'walk' failure when no bracket is found."""
    tap, have_t, reads = k0, False, []
    prev = None
    while True:
        f = f_tap(tap)
        r, h5 = reading(f)
        c = count(f)
        reads.append((tap, r, h5, c))
        valid, sign = trusted(r, c)
        if have_t and valid and prev["valid"] and sign != prev["sign"]:
            if tap > prev["tap"]:
                k_lo, r_lo, r_hi, h_lo, h_hi = prev["tap"], prev["r"], r, prev["h5"], h5
            else:
                k_lo, r_lo, r_hi, h_lo, h_hi = tap, r, prev["r"], h5, prev["h5"]
            return reads, k_lo, r_lo, r_hi, trim(r_hi - r_lo, r_lo, r_hi, h_lo, h_hi, trim_num)
        prev = {"tap": tap, "r": r, "valid": valid, "h5": h5, "sign": sign}
        have_t = True
        if (sign and tap == 0) or (not sign and tap == TAPS - 1) or len(reads) >= MAX_READS:
            return reads, None, None, None, Trim(0, math.nan, cal_fail=True, reason="walk")
        tap = tap - 1 if sign else tap + 1


def calibrate(f_search, f_tap, trim_num=TRIM_NUM):
    """The logic's calibration: f_search {band: Hz} at the search tap (MID_TAP), f_tap(band, k) the ring's
    frequency in a band at tap k (Hz). Returns a Calibration."""
    counts = {b: count(f) for b, f in f_search.items()}
    band, c = choose_band(counts)
    k0 = start_tap(c)
    reads, k_lo, r_lo, r_hi, t = walk(lambda k: f_tap(band, k), k0, trim_num)
    close = None
    if k_lo is not None:
        close = k_lo if abs(r_lo) <= abs(r_hi) else k_lo + 1
    return Calibration(band, c, {b: counts[b] for b in searched_bands(counts)}, k0, reads, k_lo, r_lo, r_hi, t,
                       close)


def gain_from_slope(k_int, vdd, trim_num=TRIM_NUM):
    """The gain reading (tenths, whole) that a ring of slope k_int (Hz/V) gives over one ladder tap (0.025 vdd),
    the nearer whole number, and its trim."""
    g = 10 * TRD_CYC / F_REF * float(k_int) * 0.025 * float(vdd)
    if not math.isfinite(g):
        raise CalibrationError(f"a slope of {k_int!r} Hz/V gives no gain")
    gain = math.floor(g + 0.5)
    return gain, trim(gain, trim_num=trim_num)


def odds(f_search, f_tap, trim_num=TRIM_NUM, duty=DUTY, walk_bands=None):
    """The probabilities of the logic's choices (the module's docstring): {"band": {band: p}, "pc": {band: {pc: p}},
    "fail": {band: p}, "pair": {band: {k_lo: p}}}; pc's p is within its band (the trim's outcomes given that band).
    f_search {band: Hz} at the search tap; f_tap(band, k) the ring at tap k (Hz). walk_bands: the bands whose trim is
    worked (the others' taps unknown: their pc, fail and pair are left out); None, every chosen band. A path that
    reaches a band without a frequency raises CalibrationError (the deck counts bands until one lies above 2.0 GHz,
    where every path stops)."""
    bands = {}

    def search(band, c_prev, have_prev, p):
        if band not in f_search:
            raise CalibrationError(f"a path of the band search reaches band {band}, which has no count")
        for c, q in count_odds(f_search[band], duty).items():
            what, chosen, c_sel = band_step(band, c, c_prev, have_prev)
            if what == "stop":
                bands[(chosen, c_sel)] = bands.get((chosen, c_sel), 0.0) + p * q
            else:
                search(chosen, c, True, p * q)
    search(BANDS - 1, None, False, 1.0)

    out = {"band": {}, "pc": {}, "fail": {}, "pair": {}}
    for (band, c_sel), p_band in bands.items():
        out["band"][band] = out["band"].get(band, 0.0) + p_band
        if walk_bands is not None and band not in walk_bands:
            continue
        pcs, pairs = out["pc"].setdefault(band, {}), out["pair"].setdefault(band, {})

        def walk_paths(tap, prev, n, p):
            f = f_tap(band, tap)
            c_read = count(f)
            for (r, h5), q in reading_odds(f).items():
                valid, sign = trusted(r, c_read)
                w = p * q
                if prev is not None and valid and prev["valid"] and sign != prev["sign"]:
                    if tap > prev["tap"]:
                        k_lo, r_lo, r_hi, h_lo, h_hi = prev["tap"], prev["r"], r, prev["h5"], h5
                    else:
                        k_lo, r_lo, r_hi, h_lo, h_hi = tap, r, prev["r"], h5, prev["h5"]
                    t = trim(r_hi - r_lo, r_lo, r_hi, h_lo, h_hi, trim_num)
                    pairs[k_lo] = pairs.get(k_lo, 0.0) + w
                    if t.cal_fail:
                        out["fail"][band] = out["fail"].get(band, 0.0) + w
                    else:
                        pcs[t.pc] = pcs.get(t.pc, 0.0) + w
                    continue
                if (sign and tap == 0) or (not sign and tap == TAPS - 1) or n + 1 >= MAX_READS:
                    out["fail"][band] = out["fail"].get(band, 0.0) + w
                    continue
                walk_paths(tap - 1 if sign else tap + 1, {"tap": tap, "r": r, "valid": valid, "h5": h5,
                                                           "sign": sign}, n + 1, w)
        walk_paths(start_tap(c_sel), None, 0, p_band)
    for band, p_band in out["band"].items():
        if band not in out["pc"]:
            continue
        for key in ("pc", "pair"):
            out[key][band] = {k: v / p_band for k, v in out[key][band].items()}
        out["fail"][band] = out["fail"].get(band, 0.0) / p_band
    return out


def most_probable(table):
    """The key of the largest probability in {key: p} (the lower key of equal ones)."""
    if not table:
        raise CalibrationError("no outcome to choose from")
    return max(sorted(table), key=lambda k: table[k])
