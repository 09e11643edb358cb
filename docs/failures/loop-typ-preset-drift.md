# Loop run: the typical corner did not lock in the run's 0.8 us

**Seen.** Whole run of commit e2e28c8 (`.ci/run` in a clean clone, 2026-12-19), typical corner. The preset took
band 4 at vint 0.584 V, where its tries timed the ring at 1.99901 GHz between 9 and 17 ns. The run's first
reference edge met fb 112.9 ps late (not the 270 ps the preset placed), the error then went negative by about
100 ps a cycle and reached -1020 ps at edge 22, and was still -846 ps in the lock window (edges 40 to 49):
lock_err_ps 846.3, start_err_ps 112.9. Over the run the loop pulled vint from 0.585 to 0.571 V and held vprop up
to 50 mV under vcm, about 14 to 17 MHz (0.7 to 0.9%) of frequency that the preset had not seen. Power was
57.98 mW. min_pulse_pct was 10.33, counted from 4 ns after t = 0, inside the supplies' ramp and the outputs'
start.

**Cause.** Read from three 60 ns runs of the loop deck's circuit with the reference off (band 4 at typical,
band 2 at slow, band 6 at fast, vint 0.60 V; the ring's frequency from p0 - p5 in 1 and 4 ns windows, with vpg,
the bias lines, vcm, vprop and vint), and from the reference buffer's bench. Four things, not the two that were
first written here:
1. The tries' window (9 to 17 ns) ran past the divider's first edge (about 15.5 ns). With no reference, that edge
   sets dn and nothing resets it, so from then on the pumps pulled vint and vprop down (vprop - vcm reached
   -0.19 V by 30 ns at slow) and the window's frequency read low.
2. The start error missed the reference buffer's delay: the reference was placed 270 ps before fb at its source,
   and the buffer's 153 ps (refbuf bench, typ, rising) came off it at the PFD: 270 - 153 = 117 ps, against the
   112.9 ps seen. The runs' time steps did not differ: in the run after the fix below, the first fb edge came at
   33.5929 ns, where the last try had put it (33.5929 ns).
3. After the ramp the ring keeps drifting for about 25 ns: every npn13G2 heats itself with a thermal time
   constant of about 5 ns (the kit's rth x cth, the same for every Nx), the ring's replica loop rings for its
   first 10 ns (the ring stalled near 8 ns), and vprop - vcm starts about 25 mV up and relaxes over rp x cp
   (19 ns). Between 11 and 15 ns the ring's frequency fell by 1.3% at typical.
4. The MPD's samplers load the ring more while their clock is low: in the tries the reference is off and the ring
   sees that load all the time; in the run it sees it half the time, so it runs about 0.5% faster than the tries
   timed it (fixed in the sampler of commit 869e4ae: the master's data pair on its own always-on tail, the ring's
   pull between the clock's states 0.008% at typical against 1.06%).

**Fix.** In `benches/loop.sp`: the divider is released at 30 ns, the tries time the ring over 24 to 33 ns (before
the divider's first edge, with the drift down to the thermal tail), correct the reading by K_prop (vprop - vcm)
over the same window, and a band try at the start (12.5 ns) reads the reference buffer's delay, which the
placement of the first edge now includes (290 ps at the PFD). min_pulse_pct counts from the reference's first
edge. The samplers' clock-dependent load is fixed in the sampler (docs/failures/mpd-ring-pull.md).

**After the fix (signoff sim signoff/opphase.toml loop --corner typ, 2026-12-19, transistor schematic; 40 settling
cycles, the deck as it was before the settle was cut to 35).** The preset took band 4 at vint 0.56025 V in
three tries (corrected reading 1.99898 GHz against a goal of 1.99896 GHz); start_err_ps 284.7, min_pulse_pct
49.23, power_mw 59.23: met. The loop did not lock: the error fell from 285 ps to 116.5 ps at edge 40 and 96 ps at
edge 49, a decay of about 0.82 each 10 cycles (the slow mode near the zero, about 500 ns), and after the 50 ps
step it rose back onto the same slow curve (44 to 60 ps); lock_err_ps 116.5. Fitted on edges 20 to 49, the slow
mode carried about 275 ps at the start, and the static offset under it is about -8 ps. Over the run vint rose
from 0.5611 to 0.5639 V while vprop - vcm fell from 13 to 3.6 mV: at the tries' control voltages the ring ran
about 0.17% (3.4 MHz) slower in the run than in the tries, which the preset's pull (0.05%) could not cover.
Accounting at the run's end (vint 0.56386 V, vprop - vcm 3.6 mV of which about 3.2 mV is the pulses of a 55 ps
error) from the last try (2.00245 GHz uncorrected at 0.56025 V and 10.16 mV) with the gains of the v2i bench's
circuit (35.7 uA/V from vint and 12.2 uA/V from vprop - vcm at typ, a ratio of 0.342, K_int 1.005 GHz/V from the
tries) predicts 2.0038 GHz where the loop holds 2.0000 GHz: the ring runs about 0.19% slower in the run than in
the tries at the same control voltages. Checked and too small: vcm, which settles from 0.596 to 0.599 V over the
run (a common-mode step of 3 mV moves v2i_prop's output by -4.2 nA, against +36.7 nA for 3 mV differential:
about 0.1 MHz); the reference's switching (the MPD bench's circuit at typ, band 4, vint 0.563 V from a source,
vprop on vcm: the ring ran at 2013.507 MHz over 26 to 56 ns with the reference held low and 2013.490 MHz with it
running, and vbcs moved by 0.02 mV).
Found (the same open-loop circuit, reference low, run to 200 ns, ring frequency over 16 ns windows): the ring
is still drifting down after the tries' window, with a time constant of about 13 ns: 2015.07 MHz over 20 to
36 ns, 2014.06 over 26 to 42, 2013.30 over 33 to 49, 2012.45 over 60 to 76, and 2012.32 to 2012.34 from 100 ns
on. A window over 24 to 33 ns therefore reads about 2.5 MHz (0.12%) above the ring's settled frequency, most
of the shift that the run showed. With it move vbcs (-0.07 mV), vrefsw (-0.15 mV), ictl (-0.08 mV), vpg (+1 mV)
and vcm (+2 mV), all with time constants of 12 to 20 ns; which of them leads was not found. v2i_prop carries
60 uA of the 74 uA in ictl at rest, on a tail mirrored from vbcs, so a tenth of a millivolt on vbcs is about
0.2% of the ring's frequency.
Next: time the ring where it has settled (a window from about 60 ns costs 36 ns more a try), or read it in two
windows and take out the drift with its 13 ns time constant; and find the slow node (the bias's vbcs and the
ring's replica loop are the first suspects).

## The drift after the tries' window, and the aim

**Seen.** Open-loop runs of the loop deck's circuit at typ (band 4, vint 0.60 V, the divider held in reset and the
reference off, to 100 ns, the ring timed over 8 ns windows; 2026-12-19): 2042.36 MHz over 24 to 32 ns, 2038.08 over
40 to 48, 2036.26 over 64 to 72 and 2035.79 over 88 to 96. vprop - vcm fell from 10.4 to 0.35 mV over the same
windows (time constant 19 ns); taking 0.34 K_int of it out, 3.1 MHz (0.15%) of drift was left between 24 and 88 ns,
falling by about half each 8 ns (a time constant of about 13 ns). vint held to 10 uV; vcm rose by 2.6 mV (its
2 kOhm and 10 pF, recovering from the ramp); vpg rose by 3.8 mV; vbcs moved by 0.1 mV. A second run with the bias
block's reference at ten units (1 mA, Nx=10, a tenth of the resistances; not kept) held vbcs 0.995 V instead of
0.964 V, and the drift was the same (2.3 MHz between 24 and 88 ns): vbcs, whose sag was the first suspect, is not
its node. Which node carries the 13 ns part was not found.
The linear model of the loop (model/loop_design.py with the deck's design values) showed a second cause, which a
perfect preset would not have removed: from 290 ps with the slow mode given no share (preset_pull), the error is
still 23 ps at edge 30 and 10 ps at edge 39, because the fast modes take about 100 ns each e-fold; the limit is 20 ps.

**Fix.** The divider is released at 82 ns, not 30 ns, and the ring is timed over 72 to 81 ns, where what is left
of the drift is about 1e-4; the run itself starts from a table of presets (band, vint, the reference's first edge,
at each corner) and checks them from its own first 82 ns, which are a try: if the ring there is more than 30 ppm off
the goal or the start error more than 5 ps off 290 ps, the deck runs its tries (the same 82 ns, then the divider's
first edge and the reference buffer's delay), prints the new table and runs again. The goal's offset is
preset_aim's: the offset of the ring that gives the least largest error over the lock window in the same model
(5.7 ps from 290 ps; 1e-5 of error in the preset adds about 0.8 ps, so the tries converge to 30 ppm, not 100 ppm).
A corner whose circuit has not changed takes one run of 0.76 us and no tries.

**After the fix (whole run of commit a8a854e: `.ci/run` in a clean clone, empty HOME, 8 cores, 2026-12-19 from
14:07 UTC; transistor schematic).** Each corner's run passed its own check (preset_tries 0): at typ the ring read
1.99936 GHz against a goal of 1.99935 GHz at band 4, vint 0.56355 V, and the start error was 290.1 ps. The error
fell from 290 ps through zero at edge 28 and was -14.7 ps at edge 38: lock_err_ps 15.43 (met). At slow (band 3,
vint 0.725206 V, start 289.9 ps) it fell more slowly than the model (71.7 ps at edge 20 against the model's 41 ps)
and was 27.7 ps at edge 30: lock_err_ps 27.7, unmet (row lock_corners): at pc = 8 the slow corner's loop is
slower than the design values say, and setting pc at each corner is the bandwidth trim's work (the logic). At
fast (band 6, vint 0.582826 V, start 290.2 ps) the error crossed zero at edge 25 and was -17.3 ps at edge 38:
lock_err_ps 17.57 (met). min_pulse_pct 49.21 / 49.01 / 49.37 and power_mw 59.23 at typ.
