"""Command of the bench `logic`: the logic's self-checking bench, its loops closed around the loop model.

The model's parameters are the fixed file sim/logic_params.inc (a typical-corner set, stated there with the run
that made it): no transistor corner bears on this bench. Each case is one run of the model with opphase_ctrl
through d_cosim (model/loopmodel.py), up to three at once (one ngspice thread each), and checks what the logic
must do against the model's waveforms. A case that ran to its end counts in `cases`; every failed check counts
in `failures`, and a case whose run failed counts as one failure. Cases:
  cold     cold start to lock: lock within 15 us of reset release, no cal_fail, outputs on only at lock and
           on at the end, no loss of lock, force and hold low and the ring within 0.05% of 2.0 GHz at the end
  lor      the reference stops after lock and comes back 3.5 us later: lor within 4 reference periods of its
           last rising edge, hold with lor (within 20 ns), lock low and the outputs kept on in holdover, the
           ring's 100 ns mean frequency within 0.5% of its locked value over the gap; at the return lor and hold
           low within 0.2 us, lock again within 5 us of lor's fall, and the outputs on to the end
  off5     a preset band (CTRL's preset mode) that holds 2.0 GHz inside the ring bench's vint range, and from
           OFF_AT on the reference 5% off, outside that band's range: lock before, loss of lock within 3 us
           after, no lock again, the ring more than 1% from 20 x the reference at the end
  calfail  every band's curve scaled so that no band reaches 2.0 GHz at any tap: cal_fail set, no lock, the
           outputs never on
  reset    reset asserted for 0.2 us after lock: lock and the outputs off and the reset state (force, hold)
           during it, lock again within 15 us of the second release, no cal_fail
  capture  after lock the reference's phase carries a 5 MHz tone of 150 ps (about 3 tenths of a ring period at
           the samplers, above the loop's bandwidth); the register host starts a 128-word capture with D = 3,
           reads CAP_CTRL (done, not busy, D - 1) and the 128 words back through CAP_PTR and CAP_DATA, then
           starts a second capture with D = 1 in the same run and reads it back the same way. Each capture's
           changes match the accumulator's known course (floor of ten times the model's ring phase at each
           reference edge, model/figures.py) at every D-th edge within one tenth, at an alignment within
           CAP_SLACK edges of the one its start gives (the start's edge, from the host's cycle count), over a
           course that spans 4 tenths or more
  capoff   a capture of a ring off 2.0 GHz, where consecutive words differ: a preset band whose top end (the
           model's ring holds it beyond the vint range) lies above 2.0 GHz, and a reference CAPOFF = 1.5% above
           1/20 of that end, so that the loop holds vint past the range and the ring runs at its top end, 1.5%
           below 20 x the reference (about 3 tenths of a ring period a reference cycle at the samplers, clk
           slower than the reference: some clk periods bring two reference cycles, and the reference's edges
           slide through both samples' times); the register host starts a 128-word capture at D = 1 and reads it
           back. The ring held 1.5% (within 0.3%) below 20 x the reference over the capture; CAP_CTRL done; the
           course moves 2 tenths or more at every edge of the capture (so that a word one cycle old, or a cycle
           dropped, is 2 tenths or more off); every word within 1 tenth of the course at one alignment within
           CAPOFF_SLACK = 1 edge of its start's (at a steady offset the words can't place themselves)
Prints `cases = N` and `failures = N`, and a line a check, and at its end `sim_cpu_s`, the CPU seconds of its
simulator and Icarus runs (sim/blocks.py children_cpu_s). It also runs the logic's reset test in Icarus
(benches/reset/run.py, in its own folder) and passes on its `reset_unknown = N` (the specification's row reads it
from this bench). Exits non-zero when the bench itself can't run (no parameter file, no logic) or the reset test
gives no figure; a failing case is a failure, printed, not an exit. LOGIC_BENCH_WORKERS sets how many cases run at
once (3).

    python3 sim/logic_bench.py [CASE ...]
    python3 sim/logic_bench.py --write-params FROM --run TEXT --commit TEXT   (make logic-params)

The second form writes the parameter file sim/logic_params.inc from FROM, a parameter file of `.param m_*` lines
(a model bench run's params.inc), with a header that names FROM, the run that made it (TEXT: command, date,
corner) and that run's commit, and the commit and date of the writing. It simulates nothing.
"""

import concurrent.futures
import math
import os
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import figures as fg, loopmodel as lm, params as mparams  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "sim" / "logic_params.inc"
RST = 100e-9
FIRST = 10e-9
WORKERS = int(os.environ.get("LOGIC_BENCH_WORKERS", "3"))
OFF_AT = 5e-6
MOD_AT = 10.5e-6           # the capture case's tone starts here, after the cold start's lock (about 8.5 us)
CTRL, STATUS, CAP_CTRL, CAP_PTR, CAP_DATA = 0, 1, 7, 8, 9
T_CLK = 10e-9              # clk in lock (fb = the reference)
LOR_STOP, LOR_BACK = 12.005e-6, 15.505e-6   # the lor case: the reference's last edge before its gap, its return


class Case:
    """One run and its checks."""

    def __init__(self, name, folder, p):
        self.name, self.folder, self.p = name, Path(folder), p
        self.vlog = p["vlog"]
        self.checks = []
        self.notes = []

    def check(self, what, ok, detail=""):
        self.checks.append((what, bool(ok), detail))

    def run(self, t_end, host_ops=(), rst_pulses=(), ics=None, gap=None, **ref):
        rises, falls = lm.reference_edges(t_end, first=FIRST, **ref)
        if gap:        # no edge from gap[0] to gap[1]: the reference stops and comes back in its own phase
            rises, falls = ([x for x in edges if not gap[0] < x < gap[1]] for edges in (rises, falls))
            rises, falls = np.array(rises), np.array(falls)
        ctl = lm.logic_section(self.folder, self.vlog, RST, host_ops, rst_pulses)
        ics = ics or {"vint": 0.0, "vprop": self.p["vcm"], "vcm": self.p["vcm"]}
        text = lm.deck(self.folder, self.p, ctl, t_end, ics=ics, title=f"logic bench: case {self.name}")
        data, _, _ = lm.run(self.folder, text, t_end, rises, falls)
        rev = lm.check_log((self.folder / "run.log").read_text(errors="replace"))
        if rev:
            self.notes.append(f"{len(rev)} co-simulation time reversals, the largest {max(rev) * 1e12:.3g} ps "
                              f"(under {lm.REVERSAL_MAX * 1e12:.0f} ps: see docs/failures/model-cosim-reversal.md)")
        return data, rises

    def rises_of(self, data, name, after=0.0, fall=False):
        """Times at which a flag rises (or falls) after `after`."""
        t, x = data["time"], data[name] > self.vlog / 2
        if fall:
            x = ~x
        k = np.nonzero(~x[:-1] & x[1:])[0] + 1
        return t[k][t[k] > after]

    def high(self, data, name, t0, t1):
        """Share of the grid points in [t0, t1] where a flag is high."""
        t = data["time"]
        sel = (t >= t0) & (t <= t1)
        return float(np.mean(data[name][sel] > self.vlog / 2)) if np.any(sel) else float("nan")


def mean_freq(data, t0, t1):
    return fg.mean_over(data["time"], data["fghz"] * 1e9, t0, t1)


def case_cold(c):
    data, _ = c.run(16e-6)
    lk = c.rises_of(data, "lock", RST)
    c.check("lock rises after reset release", len(lk) > 0)
    c.check("lock rises once (no chatter)", len(lk) <= 1, f"{len(lk)} rises")
    t_lock = lk[0] if len(lk) else None
    if t_lock is not None:
        c.check("lock within 15 us of reset release", t_lock - RST <= 15e-6, f"{(t_lock - RST) * 1e6:.3f} us")
        on = c.rises_of(data, "oen_all", RST)
        c.check("outputs on at lock, not before", len(on) > 0 and on[0] >= t_lock - 20e-9
                and c.high(data, "oen_any", RST, t_lock - 20e-9) == 0,
                f"on at {on[0] * 1e6:.3f} us" if len(on) else "never on")
        c.check("no loss of lock after lock", c.high(data, "lol", t_lock, 16e-6) == 0)
    c.check("cal_fail stays low", c.high(data, "calf", 0, 16e-6) == 0)
    c.check("outputs on at the end", c.high(data, "oen_all", 15.9e-6, 16e-6) == 1)
    c.check("loop closed at the end (force, hold low)",
            c.high(data, "frc", 15e-6, 16e-6) == 0 and c.high(data, "hold", 15e-6, 16e-6) == 0)
    f = mean_freq(data, 15e-6, 16e-6)
    c.check("ring within 0.05% of 2.0 GHz at the end", abs(f / 2e9 - 1) < 5e-4, f"{f / 1e9:.6f} GHz")


def case_lor(c):
    t_end = 21e-6
    data, rises = c.run(t_end, gap=(LOR_STOP, LOR_BACK))
    last = rises[rises <= LOR_STOP][-1]
    back = rises[rises >= LOR_BACK][0]
    c.check("locked when the reference stops", c.high(data, "lock", last - 0.2e-6, last) == 1)
    lr = c.rises_of(data, "lor", last)
    c.check("lor rises after the last reference edge", len(lr) > 0 and lr[0] < back)
    if not len(lr) or lr[0] >= back:
        return
    periods = (lr[0] - last) / 10e-9
    c.check("lor within 4 reference periods", periods <= 4, f"{periods:.2f} periods")
    hd = c.rises_of(data, "hold", last)
    c.check("hold set with lor (within 20 ns)", len(hd) > 0 and abs(hd[0] - lr[0]) <= 20e-9,
            f"hold at {hd[0] * 1e6:.4f} us, lor at {lr[0] * 1e6:.4f} us" if len(hd) else "hold never set")
    c.check("lock low in holdover", c.high(data, "lock", lr[0] + 20e-9, back) == 0)
    c.check("outputs kept on in holdover", c.high(data, "oen_all", last, back) == 1)
    drift, f_lock = fg.holdover(data, last, hd[0], hold_s=back - last - 0.05e-6) if len(hd) else (1e9, 0)
    c.check("frequency held within 0.5% over the gap", drift < 0.5, f"{drift:.3f}% of {f_lock / 1e9:.5f} GHz")
    lf = c.rises_of(data, "lor", back, fall=True)
    hf = c.rises_of(data, "hold", back, fall=True)
    c.check("the reference back: lor and hold low within 0.2 us", len(lf) > 0 and lf[0] - back <= 0.2e-6
            and len(hf) > 0 and hf[0] - back <= 0.2e-6 and c.high(data, "lor", lf[0] + 20e-9, t_end) == 0,
            f"lor low {(lf[0] - back) * 1e9:.0f} ns after the return" if len(lf) else "lor stays high")
    if len(lf):
        lk = c.rises_of(data, "lock", lf[0])
        c.check("lock again within 5 us of lor's fall", len(lk) > 0 and lk[0] - lf[0] <= 5e-6,
                f"{(lk[0] - lf[0]) * 1e6:.3f} us" if len(lk) else "no lock again")
    c.check("outputs on to the end", c.high(data, "oen_all", last, t_end) == 1)


def preset_band(p):
    """(band, sign, vint at 2.0 GHz): a band that holds 2.0 GHz inside the ring bench's vint range but can't
    reach 2.0 GHz x (1 + sign 5%) anywhere (the model's ring holds its end values beyond that range); of such,
    the one whose 2.0 GHz point lies farthest inside the range. None if no band does."""
    cv = mparams.ring_curves(p)
    v = np.linspace(p["vlo"], p["vhi"], 1201)
    best = None
    for band in range(8):
        f = mparams.curve(cv[band], v)
        if not f[0] <= 2e9 <= f[-1]:
            continue
        v2g = float(np.interp(2e9, f, v))
        margin = min(v2g - p["vlo"], p["vhi"] - v2g)
        for sign in (+1, -1):
            if not f[0] <= 2e9 * (1 + 0.05 * sign) <= f[-1] and (best is None or margin > best[3]):
                best = (band, sign, v2g, margin)
    return best[:3] if best else None


def case_off5(c):
    pick = preset_band(c.p)
    c.check("some band holds 2.0 GHz but not 5% off it", pick is not None)
    if pick is None:
        return
    band, sign, v2g = pick
    ctrl = 1 | (band << 4) | (8 << 8)
    data, _ = c.run(10e-6, host_ops=[("w", CTRL, ctrl, 5)], step=(OFF_AT, 0.05 * sign),
                    ics={"vint": v2g, "vprop": c.p["vcm"], "vcm": c.p["vcm"]})
    c.check(f"preset band {band} locks before the reference moves", c.high(data, "lock", OFF_AT - 0.3e-6, OFF_AT) == 1)
    ll = c.rises_of(data, "lol", OFF_AT)
    c.check("loss of lock within 3 us of the reference moving", len(ll) > 0 and ll[0] - OFF_AT <= 3e-6,
            f"lol at {ll[0] * 1e6:.3f} us" if len(ll) else "lol never set")
    if len(ll):
        c.check("no lock again after the loss", c.high(data, "lock", ll[0], 10e-6) == 0)
    f = mean_freq(data, 9.5e-6, 10e-6)
    want = 2e9 * (1 + 0.05 * sign)
    c.check("the band can't follow: ring more than 1% from 20 x the reference", abs(f / want - 1) > 0.01,
            f"{f / 1e9:.4f} GHz against {want / 1e9:.4f} GHz")


def case_calfail(c):
    p = dict(c.p)
    cv = mparams.ring_curves(p)
    top = float(mparams.curve(cv[0], p["vt_15"]))
    s = 0.975 * 2e9 / top
    for b in range(8):
        for i in range(3):
            p[f"c{i}_{b}"] = p[f"c{i}_{b}"] * s
    c.p = p
    data, _ = c.run(16e-6)
    cf = c.rises_of(data, "calf", RST)
    c.check("cal_fail set", len(cf) > 0, f"at {cf[0] * 1e6:.3f} us" if len(cf) else "never")
    c.check("no lock", c.high(data, "lock", 0, 16e-6) == 0)
    c.check("outputs never on", c.high(data, "oen_any", 0, 16e-6) == 0)


def case_reset(c):
    fall, rise = 11e-6, 11.2e-6
    data, _ = c.run(22e-6, rst_pulses=[(fall, rise)])
    c.check("locked before the reset", c.high(data, "lock", fall - 0.3e-6, fall) == 1)
    c.check("reset: lock and outputs off, force and hold high",
            c.high(data, "lock", fall + 30e-9, rise) == 0 and c.high(data, "oen_any", fall + 30e-9, rise) == 0
            and c.high(data, "frc", fall + 30e-9, rise) == 1 and c.high(data, "hold", fall + 30e-9, rise) == 1)
    lk = c.rises_of(data, "lock", rise)
    c.check("lock again within 15 us of the second release", len(lk) > 0 and lk[0] - rise <= 15e-6,
            f"{(lk[0] - rise) * 1e6:.3f} us" if len(lk) else "no lock again")
    c.check("the sequence restarted (force high again after the release)", c.high(data, "frc", rise, rise + 0.4e-6) == 1)
    c.check("cal_fail stays low", c.high(data, "calf", 0, 22e-6) == 0)


# The capture case's two captures: (D, the host's wait in clk cycles from the operation before the start to the
# start's write, its wait from there to the read of CAP_CTRL: longer than 128 D reference cycles)
CAPTURES = [(3, 250, 420), (1, 20, 150)]
CAP_WORDS = 128
CAP_SLACK = 2              # edges either side of the alignment that a capture's start gives
# clk cycles from the host's sight of the lock flag, or of its last byte, to the logic's taking a start write
# (model/ctrl_wrap.sv: the host sees the flag one cycle after it rises, a read's high byte goes out 4 cycles
# after the read and the next operation issues 3 cycles after that byte, and the logic takes reg_we one cycle
# after the host sets it): a start written after `wait` cycles is taken LEAD_LOCK + wait cycles after the lock
# flag's rise, or LEAD_BYTE + wait cycles after the previous read's high byte (with the advance of CAP_PTR)
LEAD_LOCK, LEAD_BYTE = 3, 5
# the accumulator in a word is that of the reference edge CAP_LAG edges before the clk cycle that stores it
# (the samplers, their half-period settling and the decoder's two stages); the first word is stored at the D-th
# new reference cycle after the start
CAP_LAG = 3


def capture_ops():
    ops = [("lock", 0, 0, 0)]
    for d, wait, done in CAPTURES:
        ops += [("w", CAP_CTRL, 0x8000 | (d - 1), wait), ("r", CAP_CTRL, 0, done), ("w", CAP_PTR, 0, 0)]
        for _ in range(CAP_WORDS):
            ops += [("r", CAP_DATA, 0, 0), ("w", CAP_DATA, 0, 0)]
    return ops


def byte_times(data, vlog):
    """Times of the register host's bytes (its count's changes), in the order of fg.host_bytes."""
    s = fg.bits(data, ["hs0", "hs1", "hs2", "hs3"], vlog)
    return data["time"][np.nonzero(np.diff(s) != 0)[0] + 1]


def case_capture(c):
    t_end = 41e-6
    data, rises = c.run(t_end, host_ops=capture_ops(), tones=[(5e6, 150e-12)], t_mod=MOD_AT)
    lk = c.rises_of(data, "lock", RST)
    c.check("locked before the tone starts", len(lk) > 0 and lk[0] < MOD_AT, f"lock at {lk[0] * 1e6:.3f} us" if len(lk) else "")
    try:
        b = fg.host_bytes(data, c.vlog)
        w = fg.words(b)
    except fg.FigureError as error:
        c.check("the register reads came out whole", False, str(error))
        return
    per = 1 + CAP_WORDS
    c.check(f"{len(CAPTURES)} captures of {CAP_WORDS} words read back (and CAP_CTRL with each)",
            len(w) == len(CAPTURES) * per, f"{len(w)} words")
    if len(w) != len(CAPTURES) * per or not len(lk):
        return
    t_byte = byte_times(data, c.vlog)
    course = fg.accumulator_course(data, rises)
    for i, (d, wait, _) in enumerate(CAPTURES):
        name = f"capture {i + 1} (D = {d})"
        ctrl, words = w[i * per], w[i * per + 1:(i + 1) * per]
        c.check(f"{name}: CAP_CTRL done, not busy, D - 1 = {d - 1}", ctrl == (1 << 13) | (d - 1), f"0x{ctrl:04x}")
        t_start = (lk[0] + (LEAD_LOCK + wait) * T_CLK if i == 0
                   else t_byte[2 * i * per - 1] + (LEAD_BYTE + wait) * T_CLK)
        # the reference edge at the clk edge that takes the write (fb's edges sit at the reference's in lock; the
        # record's 1 ns grid puts the flag's and the bytes' changes up to 1 ns after the clk edge)
        e_want = int(np.argmin(np.abs(rises - t_start))) + d - 1 - CAP_LAG
        fits = []
        for e0 in range(max(0, e_want - CAP_SLACK), e_want + CAP_SLACK + 1):
            seg = course[e0::d]
            if len(seg) >= CAP_WORDS:
                _, diff, span = fg.compare_course(words, seg, max_shift=0)
                fits.append((diff, e0 - e_want, span))
        if not fits:
            c.check(f"{name}: the course covers the capture", False, f"start at {t_start * 1e6:.3f} us")
            continue
        diff, shift, span = min(fits)
        c.check(f"{name}: words follow the accumulator's course at one edge in {d} within 1 tenth, within "
                f"{CAP_SLACK} edges of its start's", diff <= 1,
                f"largest difference {diff} tenths, {shift:+d} edges from edge {e_want} "
                f"(start at {t_start * 1e6:.3f} us)")
        c.check(f"{name}: the course spans 4 tenths or more (the tone is in it)", span >= 4, f"{span} tenths")


# The capoff case: the ring this far below 20 x the reference (1.5%: 3 tenths of a ring period a reference
# cycle, under the unwrap's 5 with the model's sampling; 2% would put steps of 4 and 5 in), the host's wait
# from the preset's write to its read of STATUS (clk cycles: vint past the range by then), and the capture's
# wait for its 128 reference cycles (clk cycles)
CAPOFF = 0.015
CAPOFF_SETTLE, CAPOFF_WAIT = 300, 150
# At a steady offset each word's change from word 0 is the same at every alignment to within a tenth (the steps
# are all about the same), so the words can't place themselves: the alignment is the one the start gives, or one
# edge either side of it (the start's clk edge is known to a nanosecond from the host's bytes, and the reference
# slides past clk's edges). A word a cycle old is then 2 tenths or more off at each of the three.
CAPOFF_SLACK = 1
CAPOFF_END = 17e-6


def capoff_band(p):
    """(band, its top end in Hz): the band whose top end, the ring's frequency at vhi, lies least above 2.0 GHz
    (the model's ring holds it beyond the range, vint + rprop (vprop - vcm) above vhi); None if none does."""
    cv = mparams.ring_curves(p)
    tops = [(float(mparams.curve(cv[b], p["vhi"])), b) for b in cv]
    above = [(f, b) for f, b in tops if f > 2e9]
    return (min(above)[1], min(above)[0]) if above else None


def case_capoff(c):
    pick = capoff_band(c.p)
    c.check("some band's top end lies above 2.0 GHz", pick is not None)
    if pick is None:
        return
    band, f_top = pick
    f_ref = f_top * (1 + CAPOFF) / 20
    ops = [("w", CTRL, 1 | (band << 4) | (8 << 8), 5), ("r", STATUS, 0, CAPOFF_SETTLE), ("w", CAP_DATA, 0, 0),
           ("w", CAP_CTRL, 0x8000, 20), ("r", CAP_CTRL, 0, CAPOFF_WAIT), ("w", CAP_PTR, 0, 0)]
    for _ in range(CAP_WORDS):
        ops += [("r", CAP_DATA, 0, 0), ("w", CAP_DATA, 0, 0)]
    data, rises = c.run(CAPOFF_END, host_ops=ops, offset=f_ref / lm.F_REF - 1,
                        ics={"vint": c.p["vhi"], "vprop": c.p["vcm"], "vcm": c.p["vcm"]})
    try:
        w = fg.words(fg.host_bytes(data, c.vlog))
    except fg.FigureError as error:
        c.check("the register reads came out whole", False, str(error))
        return
    c.check(f"STATUS, CAP_CTRL and {CAP_WORDS} words read back", len(w) == 2 + CAP_WORDS, f"{len(w)} words")
    if len(w) != 2 + CAP_WORDS:
        return
    t_byte = byte_times(data, c.vlog)
    t_clk = 20 / f_top
    # the start's write: LEAD_BYTE + its wait clk cycles after the STATUS read's high byte (byte 1), as in the
    # capture case's second capture (a read, the advance of CAP_PTR, then the start)
    t_start = t_byte[1] + (LEAD_BYTE + 20) * t_clk
    t_end = t_start + (CAP_WORDS + 4) / f_ref
    f = mean_freq(data, t_start, t_end)
    c.check(f"ring {CAPOFF * 100:.1f}% (within 0.3%) below 20 x the reference over the capture (band {band})",
            abs(f / (20 * f_ref) - 1 + CAPOFF) < 0.003,
            f"{f / 1e9:.5f} GHz against {20 * f_ref / 1e9:.5f} GHz ({(f / (20 * f_ref) - 1) * 100:+.3f}%)")
    c.check("CAP_CTRL done, not busy, D - 1 = 0", w[1] == (1 << 13), f"0x{w[1]:04x}")
    words = w[2:]
    course = fg.accumulator_course(data, rises)
    e_want = int(np.argmin(np.abs(rises - t_start))) - CAP_LAG
    fits = []
    for e0 in range(max(0, e_want - CAPOFF_SLACK), e_want + CAPOFF_SLACK + 1):
        seg = course[e0:e0 + CAP_WORDS]
        if len(seg) >= CAP_WORDS:
            _, diff, _ = fg.compare_course(words, seg, max_shift=0)
            fits.append((diff, abs(e0 - e_want), e0 - e_want, int(np.min(np.abs(np.diff(seg))))))
    if not fits:
        c.check("the course covers the capture", False, f"start at {t_start * 1e6:.3f} us")
        return
    diff, _, shift, least = min(fits)
    c.check("consecutive words differ: the course moves 2 tenths or more at every edge", least >= 2,
            f"least step {least} tenths")
    c.check(f"words follow the accumulator's course at every edge within 1 tenth, within {CAPOFF_SLACK} edge of "
            "its start's", diff <= 1,
            f"largest difference {diff} tenths, {shift:+d} edges from edge {e_want} (start at {t_start * 1e6:.3f} us)")


CASES = {"cold": case_cold, "lor": case_lor, "off5": case_off5, "calfail": case_calfail, "reset": case_reset,
         "capture": case_capture, "capoff": case_capoff}


def run_case(name, folder, p):
    c = Case(name, Path(folder) / name, p)
    try:
        CASES[name](c)
        return c, None
    except Exception as error:  # a case whose run failed is a failure, reported, never dropped
        return c, f"{type(error).__name__}: {error}\n{traceback.format_exc(limit=3)}"


HEADER = """The logic bench's fixed loop-model parameters (sim/logic_bench.py): one typical-corner set, so that no \
transistor corner bears on the bench. The logic's behaviour, not these values, is what the bench judges; the bench \
model measures every value anew at each corner."""


def _comment(text, width=112):
    """Text as SPICE comment lines of at most `width` characters."""
    import textwrap
    return [f"* {line}" for para in text.split("\n") for line in textwrap.wrap(para, width - 2)]


def write_params(source, run, commit, out=PARAMS, head=None, date=None):
    """Write the bench's parameter file from `source` (`.param m_*` lines): the values as model/params.py writes
    them, under a header naming the source, the run and its commit (both required), and the commit and date of
    the writing (head, date: git's HEAD and today's UTC date unless given). Raises ParamError when the source
    lacks a parameter the model reads, or when the run or its commit is not given."""
    import datetime
    import subprocess
    if not run.strip() or not commit.strip():
        raise mparams.ParamError("the parameter file needs the run and the commit it came from")
    p = mparams.read_spice(Path(source).read_text())
    if head is None:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        head = done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown (no git)"
    date = date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = _comment(HEADER)
    lines += _comment(f"Written by `make logic-params` (sim/logic_bench.py --write-params) at commit {head} on {date}, "
                      f"from {source}.")
    lines += _comment(f"The run: {run.strip()}")
    lines += _comment(f"Its commit: {commit.strip()}")
    body = [line for line in mparams.spice(p).splitlines() if line.startswith(".param")]
    Path(out).write_text("\n".join(lines + body) + "\n")
    return p


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--write-params":
        import argparse
        ap = argparse.ArgumentParser(prog="logic_bench.py --write-params")
        ap.add_argument("source")
        ap.add_argument("--run", required=True, help="the run that made SOURCE: command, date, corner")
        ap.add_argument("--commit", required=True, help="that run's commit")
        args = ap.parse_args(argv[1:])
        try:
            write_params(args.source, args.run, args.commit)
        except (OSError, mparams.ParamError) as error:
            print(f"logic bench: --write-params: {error}", file=sys.stderr)
            return 1
        print(f"wrote {PARAMS.relative_to(ROOT)}")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    names = argv or list(CASES)
    try:
        p = mparams.read_spice(PARAMS.read_text())
    except (OSError, mparams.ParamError) as error:
        print(f"logic bench: the parameter file: {error}", file=sys.stderr)
        return 1
    cases = failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_case, n, folder, p) for n in names]
        for job in jobs:
            c, crash = job.result()
            for note in c.notes:
                print(f"logic: {c.name}: note: {note}")
            for what, ok, detail in c.checks:
                print(f"logic: {c.name}: {'ok  ' if ok else 'FAIL'} {what}{': ' + detail if detail else ''}")
                failures += 0 if ok else 1
            if crash:
                print(f"logic: {c.name}: FAIL the case did not run to its end: {crash}")
                failures += 1
            else:
                cases += 1
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return reset_test(folder / "reset")


def reset_test(folder):
    """Run the logic's reset test and pass its figure on; 1 when it gives none."""
    import re
    import subprocess
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset" / "run.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^reset_unknown = (\d+)\s*$", done.stdout, flags=re.M)
    if done.returncode != 0 or len(found) != 1:
        print(f"logic bench: the reset test gave no figure (see {folder / 'run.log'})", file=sys.stderr)
        return 1
    print(f"reset_unknown = {found[0]}")
    return 0


if __name__ == "__main__":
    from sim import blocks
    code = main()
    print(f"sim_cpu_s = {blocks.children_cpu_s():.1f}")
    sys.exit(code)
