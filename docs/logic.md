# The logic: opphase_ctrl

`opphase_ctrl` is the controller of opphase: the start-up sequencer, the MPD decoder and its phase accumulator,
the lock, loss-of-lock and loss-of-reference detectors, sixteen 16-bit registers and a 128-word capture. It is
synthesisable SystemVerilog in `logic/`, one module a file, each file's header giving what it does, its ports
and its timing:

| file | module | what it holds |
|---|---|---|
| `opphase_mpd_decode.sv` | `opphase_mpd_decode` | the MPD decoder (combinational; instantiated twice) |
| `opphase_mpd_acc.sv` | `opphase_mpd_acc` | the reference's Gray counter, the samplers of q and of that count, the two decoders, each sample's step and increment, the accumulator |
| `opphase_lor.sv` | `opphase_lor` | loss of reference |
| `opphase_lock.sv` | `opphase_lock` | lock and loss of lock |
| `opphase_seq.sv` | `opphase_seq` | the sequencer: its measurement window, the band search, the trim, the lock states and the outputs |
| `opphase_regs.sv` | `opphase_regs` | the register port, the registers, the sample counters and the capture |
| `opphase_ctrl.sv` | `opphase_ctrl` | the top: the reset synchroniser and the wiring |

Compile every file (`benches/reset/run.py` lists them, as SOURCES; the Makefile as LOGIC_SV), top
`opphase_ctrl`; every parameter has its default for the chip, and the loop model uses the defaults.

## Ports

In this order:

| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | fb: the ring / 20 (100 MHz locked; 62 to about 120 MHz while the band search runs) |
| `rst_n` | in | 1 | reset, active low: asserts every flop at once; its release is synchronised to clk inside |
| `ref_in` | in | 1 | the reference, 1.2 V CMOS; clocks the 2-bit Gray counter that the logic counts |
| `q` | in | 10 | the MPD samplers: q[k] high when p_k was above p_(k+5) at the last reference edge |
| `reg_we` | in | 1 | register write strobe, synchronous to clk |
| `reg_addr` | in | 4 | register address 0..15 |
| `reg_wdata` | in | 16 | write data |
| `reg_rdata` | out | 16 | read data: registered, the register at the `reg_addr` of the clk cycle before |
| `bias_en` | out | 1 | bias on (high out of reset) |
| `band` | out | 3 | ring band, 0 the fastest, 7 the slowest |
| `pc` | out | 4 | proportional pump: I_prop = 4 uA x (4 + pc) |
| `hold` | out | 1 | both pumps to their dummy sides (loop open, frequency held) |
| `force` | out | 1 | join ladder tap `tap` to vint |
| `tap` | out | 4 | ladder tap index k: tap_k = vdd12 x (0.3125 + 0.025 k), 0.375 .. 0.825 V |
| `out_en` | out | 10 | the ten output buffers' enables (the buffers retime them) |
| `lock`, `lol`, `lor`, `cal_fail` | out | 1 each | lock, loss of lock, loss of reference, calibration failed |

`force` is a keyword of SystemVerilog, so the port is written as the escaped identifier `\force ` (a backslash,
the name, then a space); its name in a netlist is `force`. Connect it by position or as `.\force (net)`.

Every output is a flop's output. Writes are taken from the third rising edge of clk after `rst_n` rises (the
reset synchroniser's two flops release the others at the second).

### Reset and the first clock
Nothing in the analog blocks runs without `bias_en`, and `clk` exists only while the ring runs. So the reset
state is one in which the ring runs slowly enough to clock the logic: `bias_en` high, `force` and `hold` high,
`tap` 7 (0.585 V at 1.2 V), `band` 7 (the slowest band: 1.2 to 1.55 GHz over the whole vint range at the typical
corner, the ring bench's tuning curves), `pc` 8, `out_en`, `lock`, `lol`, `lor`, `cal_fail` low. The ring then
runs below 2 GHz and clk below 100 MHz while `rst_n` is low and after it rises; every flop is reset
asynchronously, so the outputs are known from the moment `rst_n` falls, with or without a clock.

A power-down bit (CTRL[15]) drops `bias_en`; the ring and clk stop with it, so only `rst_n` (or a write while
some clock still runs) brings them back.

## Reference count

The logic counts reference cycles to time its waits and to make each reading span M reference cycles. The
reference clocks a 2-bit Gray counter (00, 01, 11, 10: two flops, the only ones outside the clk domain), and the
logic samples its count on both edges of clk. A single toggle flop would not serve: its levels last one
reference period (10 ns), and clk runs at 62 to 78 MHz in band 7 during the band search (period 13 to 16 ns), so
a sample on each clk edge (with clk's 40% duty, 6.4 and 9.7 ns apart at 62 MHz) would see each level only
barely and a sample on one edge would lose levels. The Gray count is read correctly while fewer than four
reference edges fall between two samples: at any clk above 35 MHz.

## Sampling q and the accumulator

q and the Gray count are sampled together on every rising and every falling edge of clk (flops `p1`, `n1`);
each sample settles for half a period (`ph`, `n1` into the rising-edge flops `smp_a`, `smp_b`). Each rising edge
of clk thus brings two samples, the older first. The two are decoded in one clk period and added to the
accumulator in the next (two pipeline stages, each a whole period, so that no path runs from a sampler through
the decoder into the sequencer in one period). In lock the fb edge sits at the reference edge, so the
falling-edge sample (5 ns later) is settled, and the rising-edge one reads the code before it changes (q moves
0.5 to 1.0 ns after the reference edge) or, when clk reaches the flops later than that through its tree, a code
mid-change. A code caught mid-change (while the loop is open, or that rising-edge sample in lock) is read like
any other code: it moves the accumulator between two samples and the next settled sample puts it back, so the
accumulator after each rising edge, the unwrapped phase of the latest (falling-edge) sample, is not moved by it;
BUBBLES and REFUSED count such samples too.

Each sample is decoded (`opphase_mpd_decode`, the model's MPD reading exactly: a rotation of 1111100000 is phase
m with ones at q_(m-4)..q_m; a bubble is read as the nearest rotation in Hamming distance, ties to the lowest
phase; a code more than 2 bits from every rotation is refused, counted, and the last phase kept). The step from
the last phase is taken modulo 10 into -4..+5 and added to a 32-bit signed accumulator in tenths of a ring
period: a 1% offset (2 tenths a reference cycle) takes 10.7 s to reach 2^31. A code sampled twice adds a step of
0, so every code may be taken more than once; what matters is that none is skipped, and with two samples a clk
period (at most 6 ns apart at 100 MHz with the 40% duty) no code, held 9.5 ns, is skipped. The accumulator after
each rising edge is the unwrapped phase of the latest (falling-edge) sample.

A frequency reading over M reference cycles runs from the first sample that shows a new reference cycle to the
sample at which M more have been counted: f = (N M + R/10) / (M T_ref), R the accumulator's change. The sample
that counts the last cycle may, for a sample taken in the 0.3 to 1 ns after a reference edge (count new, code
not yet), hold the code before; such a reading spans M + 1 codes' steps over M cycles, an error of the offset / M
(0.4 MHz at 27 MHz off and M = 64).

## The sequence

States (STATUS[3:0]): 0 bias, 1 band settle, 2 band count, 12 start-tap prediction (one clk period), 3 tap
settle, 4 tap reading, 5 divide, 6 close, 7 wait for lock, 8 locked, 9 holdover, 10 calibration failed,
11 power-down. Times are in reference cycles
(10 ns), counted on the Gray count, and are module parameters (defaults below).

1. **Bias** (`BIAS_CYC` = 50, 0.5 us): force at tap 7 in band 7, hold high; bias and ring settle, and vint from
   the ladder (0 to 0.585 V with C_int's 0.176 us time constant: to 14 mV in 0.66 us, which the band search's
   first count tolerates, as band 7 is far below 2.0 GHz). A state that needs reference cycles waits for them,
   so with no reference the sequence waits here.
2. **Band search**, from band 7 towards band 0: after a band step the ring settles for `BSET_CYC` = 16 cycles,
   then the logic counts the samples (clk half-periods) over `BCNT_CYC` = 64 reference cycles: 128 at 2.0 GHz,
   one count 15.625 MHz, +-1 count. The first band whose count is 128 or more brackets 2.0 GHz with the band
   before it; of the two the one whose count lies nearer 128 is chosen (ties to the faster). If band 0 is still
   below, band 0 is taken (and the trim then fails). The clk never runs far above 100 MHz: the fastest band
   counted is the first at or above 2.0 GHz at the middle tap.
3. **Bandwidth trim**: the start tap is predicted from the chosen band's count, k0 = 7 + round(5/8 x (128 -
   count)) (15.625 MHz a count over 25.5 MHz a tap), held to 0..15. At each tap vint settles for `TSET_CYC` = 60
   cycles (30 mV to 1 mV, 0.6 us) plus `TSET_STEP` = 16 for each further tap of the first jump (up to 4), then
   the MPD reading R over M = `TRD_CYC` = 64 cycles is taken, with the half-period count over the same window.
   The reading is trusted when it agrees with the count (|R - 100 x (count - 128)| <= 300 tenths; an alias is
   640 tenths away); its sign says whether the tap is at or above 2.0 GHz (an untrusted reading takes its sign
   from the count). The walk moves one tap towards 2.0 GHz until two adjacent taps with trusted readings of
   opposite sign bracket it: k_lo below, k_lo + 1 at or above. The gain is R(k_lo + 1) - R(k_lo), in tenths of
   a ring period over 64 reference cycles: 10 x 64 x 10 ns x 25.5 MHz = 163.2 at the nominal 0.85 GHz/V x
   30 mV. Then (4 + pc) = round(TRIM_NUM / gain), by repeated subtraction (up to 22 clk cycles).
   **TRIM_NUM's reset value, 2300.** The rule holds (4 + pc) x gain near TRIM_NUM, and cp_prop's current goes with 4
   + pc, so the proportional path's gain I_prop x K_prop, the loop's crossover and its damping go with TRIM_NUM
   wherever K_prop keeps its ratio to K_int; the reset value sets where the loop that the trim leaves lies. The
   gains that the trim reads at typical / slow / fast are 149.47 / 122.52 / 179.75 tenths on the transistor ring at
   the bias block's own taps (the loop bench's pre-stage) and 149.95 / 121.86 / 175.2 on the loop model's ring (the
   model bench's cold start, at the bias bench's taps). Each of a pair's two readings comes out as the whole number
   below or above its exact value as the ring's phase falls at the window's first edge, so a gain is read as one of
   the whole numbers about it: 149 or 150, 122 to 124, 179 or 180 on the transistors and 149 or 150, 121 to 123, 174
   to 176 on the model. The corners' gains stand in fixed ratios (typical over slow 1.22, fast over typical 1.20),
   so the three quotients move together with TRIM_NUM. Fast must take 4 + pc = 13 or more, as at 12 (pc 8) the loop
   peaks 1.48 dB (the bench loop_pre with the reset value at 2232, which took pc 8 at fast: 1.484 dB), too near the
   1.5 dB; with fast at 13 slow must then take 19 (at 18 its quotient would need to lie under 18.5 while fast's lies
   at 12.5 or more: 12.5 x 1.467 = 18.34 leaves no room for the readings' whole numbers), and typical 15 or 16.
   Every reading above rounds to 4 + pc = 15 / 19 / 13 (pc 11 / 15 / 9) on both the transistors and the model for
   TRIM_NUM from 2294 (18.5 x 124, which rounds up) to 2309 (under 15.5 x 149); 2300 lies in it: the transistors'
   quotients are 15.39 / 18.77 / 12.80 and the model's 15.34 / 18.87 / 13.13. The loop that the trim leaves on the
   transistor blocks (the rows trim_bandwidth and trim_peaking: the pre-stage's ring gains, both pumps pulsed at
   that pc, the loop filter, the proportional path's 3.5 ns lag round the loop) is then 2.02 / 2.29 / 1.86 MHz with
   0.84 / 0.56 / 1.32 dB of peaking, and the model's cold start at the same pcs 1.97 / 2.35 / 1.86 MHz with 0.81 /
   0.49 / 1.20 dB (the whole run of d5f5f7f, 2026-12-23, schematic; signoff sim of both benches at each corner the
   same day read the same). Slow takes pc 15, the top code: a ring slower in gain there reads a quotient of 19.5 or
   more and is held at pc 15 with CAL[13] (the clamp, below), the same loop. Typical's and slow's quotients lie
   within 0.07 of a rounding edge at the readings' ends (2300 / 149 = 15.44, 2300 / 124 = 18.55), so the
   transistors' and the model's pc agree at these three corners only while their gains stay within some 0.3% of
   these (signoff/pending, model-ring-tap-gain). (The failure note "The trim left the loop peaking 1.69 dB at fast"
   has the runs before it.)
   **The pair's 2%**: the specification has the trim read the gain at two taps both within 2% of 2.0 GHz, and
   the logic checks it on the pair itself: each reading within 4 x M = 256 tenths (2% of 2.0 GHz is 40 MHz;
   over M cycles that is 10 x M x 10 ns x 40 MHz = 4 M tenths), and no step of half a ring period (+5 tenths
   between two samples) seen in either reading. The second half is needed because the reading is right only
   within 2%: a ring within 2% moves its codes under 4 tenths a reference cycle, so every step is -4..+4; beyond
   it steps of 5 appear, and the unwrap (-4..+5) reads a step of -5 as +5, so that a tap 2 to 2.5% below 2.0 GHz
   reads small (R/64 = -40 - 9 s for a true s of -4 to -5 tenths a cycle: a tap 2.2% below reads -0.4 a cycle)
   and would pass a check of R alone. A pair that fails goes to cal_fail with CAL[14].
   **The clamp**: where round(TRIM_NUM / gain) falls outside 4..19, pc is held at the end of its range (0 below,
   15 above) and CAL[13] is set; the loop closes and locks with it. The trim's own rule makes the bandwidth
   go with (4 + pc) x gain, so a clamped pc leaves it (4 + pc) x gain / TRIM_NUM of its aim; the clamp is kept
   while that is within 25% (the specification's bandwidth row: 2 MHz within 25%), i.e. TRIM_NUM / gain from
   4 / 1.25 = 3.2 to 19 x 1.25 = 23.75 (gains from 97 to 718 tenths at the reset TRIM_NUM, 0.59 to 4.40 times
   the nominal 163.2; pc is clamped at 15 for gains of 117 and less, 0.72 of it). Farther out the gain is called far out: cal_fail with
   CAL[15]. The compares are 5 TRIM_NUM < 16 gain and 4 TRIM_NUM > 95 gain, on registered values.
   **cal_fail** (outputs stay off, force and hold high at tap 7): the walk leaves taps 0..15 or takes 16
   readings without a bracket (no band brackets 2.0 GHz within the taps: neither reason bit), a tap of the pair
   beyond 2% (CAL[14]), or the gain 0 or negative or far out as above (CAL[15]).
4. **Close the loop**: force the tap of the pair whose reading is nearer 0 (ties to k_lo), let it settle 60
   cycles if it is not the tap read last, then release force and hold together.
5. **Lock**, once the phase has stopped moving. A count of N reference cycles (the lock count: CTRL[14:12],
   64 out of reset, below) starts from a reference value, the accumulator at its start. The count starts again
   from the accumulator then when the accumulator leaves +-`LOCK_WIN` = 2 tenths (+-100 ps of ring phase at the
   reference edge) of it, and also when, at the count's end, the accumulator is more than `LOCK_STILL` = 1 tenth
   from it: the phase still moved over the count. A count that ends within 1 tenth of its start flags lock. So
   the phase moved less than 2 tenths over the last N cycles (one tenth and a tenth of quantization: a phase
   that stands on a code's edge reads two codes): a drift under 2 / (10 x N x 10 ns) = 0.31 MHz (0.016%) at
   N = 64, where the window alone (4 tenths over the count) allowed 0.63 MHz. A loop that is still settling
   locks only when that movement has slowed below a tenth a count: in the model's cold starts at the typical
   corner (the bench model's run of 2026-12-21, and the logic bench's cold case at dfa7aad on its former
   parameter file) the slow mode moved the phase 5 and 7 tenths over the 1.5 to 2 us after the loop closed; the flag rose once, 10.27 us after the release in
   the bench model's run (every row of it met), where the whole run of f831946 had shown it rise at 8.99 us,
   fall and rise again. At the slow corner (the bench model at 5b20d80, 2026-12-21, model: every row met) it rose
   once, 12.38 us after the release (11.1 us in the whole run of f831946), 2.28 us after the loop closed.
   **Loss of lock**, with hysteresis (opphase_lock; what it detects and what not: Detectors, below). In lock
   the reference value follows the phase: at the end of each count of N cycles it steps towards the accumulator
   by up to `LOL_TRACK` = 3 tenths (all the way when the phase moved less). Loss of lock is the accumulator more
   than `LOL_WIN` = 5 tenths (half a ring period, 250 ps) from that reference, or a jump: two consecutive
   samples whose steps, one alone or the two added, reach `JUMP_STEP` = 4 tenths (200 ps). The thresholds lie
   apart at every offset: lock accepts a phase that moves under 2 tenths a count (0.31 MHz at N = 64), the
   locked state follows up to 3 tenths a count (0.47 MHz) and loses lock only beyond it, once the lag has added
   up to 5 tenths; a steady offset between the two holds lock, and one under 2 tenths a count neither chatters
   nor flags. (With a reference that followed one tenth a count, the third review's steady offsets of 0.2, 0.25
   and 0.3 MHz locked and lost lock 7, 15 and 21 times in 80 us: the failure note "Logic: lock chattered at small
   steady offsets".) At the loss `lol` is high, `lock` low, and the logic waits for lock again as above (`lol`
   stays high until then; STATUS[13] keeps it until cleared). A 50 ps reference phase step moves the
   accumulator 1 tenth.
   **The lock count** N = 64 x 2^c for CTRL[14:12] = c read as a two's-complement number (-4..3): codes 4, 5, 6,
   7, 0, 1, 2, 3 give 4, 8, 16, 32, 64, 128, 256, 512 reference cycles; code 0, the reset value, gives 64
   (`LOCK_CYC`, the parameter, is the count at code 0). Zero is 64 so that a CTRL written with those bits clear
   (as the loop bench's preset value, CTRL_RESET, is) keeps the count the logic had before the field; a shorter
   count (code 7: 32) shortens every run that waits for the flag, at a coarser bound on the drift (1 tenth a
   count: 0.63 MHz at 32). In the model on the loop bench's timeline (sim/loop_run.py's model run from the
   loop bench's preset: band 4, pc 10, the typical parameter file of the logic bench, start errors 260, 300 and
   420 ps; 2026-12-21, model) the flag rose at edges 85, 86 and 88 with the count of 64 (the bench's lock
   window is edges 77 to 86) and at 53, 54 and 56 with 32. A write of CTRL with bits 0, 1 and 15 clear (out of
   power-down) starts nothing and changes the fields, the count among them; a count in progress compares with
   the new N from the next cycle.
6. **Outputs on**: `out_en` all high at the first lock; they stay on through loss of lock and holdover, and go
   off at a reset, a restart, a power-down or cal_fail.

The time of the sequence, with these defaults, in reference cycles (= clk cycles in lock; each wait or reading
costs about 4 cycles more than its length: its start, its first reference cycle and two pipeline periods): bias
and the reset's release 62, the band search 69 for band 7 and 88 for each further band, the start-tap prediction
1, the trim 293 for two readings with a one-tap start error (128 more for each further reading, 48 more for a
four-tap first jump), divide up to 22, close 5 or 64, lock the loop's settling until a count of 64 ends still,
plus 4. The unit bench (behavioural ring with a 1 MHz, damping-1 loop, below; 2026-12-21, RTL) locked 7.455,
8.505 and 9.225 us after the reset release with the ring's curves scaled by 1.1, 1.0 and 0.92 (bands 5, 4 and 3
chosen after 4, 4 and 5 bands counted; 0.9 to 1.0 us from the loop's closing to lock). With 2.0 GHz in band 3
(the slowest the architecture allows: bands 3 to 6 hold it at the corners) the sequence is about 1030 cycles
with the loop's settling, 10.3 us. The longest the logic allows, eight bands counted and four readings after a
four-tap jump, is about 1490 cycles plus the loop's settling, over 15 us: a ring whose 2.0 GHz point lies in
band 0.

**Preset mode** (CTRL[0]): a write of CTRL with bit 0 set takes band and pc from CTRL[6:4] and CTRL[11:8] and
closes the loop at once (force and hold low from the next clk edge; no search, no trim), then waits for lock
as above. The parameter `CTRL_RESET` with bit 0 set leaves reset in that state (for a loop run that starts
from preset codes and voltages: force never touches vint). With CTRL[2] set as well, the preset turns the ten
outputs' enables on at its start (each buffer retimes its enable by its own phase), so that a preset loop drives
its outputs before its lock flag rises; without it, and always in the sequence, they come on with the lock flag.

## Detectors

- **Loss of reference**: the Gray count's samples (both clk edges, half a period settled) are compared in order;
  `lor` rises when `LOR_SIL` = 3 samples in a row show no new reference cycle. With clk at 100 MHz and its edges
  at the reference edges, the flag rises 2 or 3 reference periods after the last reference edge (within the
  specification's 4); the unit bench read 3.0 periods (2026-12-21). Three samples span at least 1.4 clk periods (40% duty),
  longer than a reference period while clk is below 140 MHz, so a running reference never sets it there.
  `lor` sets `hold` in the same clk cycle (both pumps: the integral node floats, vprop rests on vcm) and keeps
  the outputs on (holdover; `lock` goes low). During calibration the reference's loss restarts the sequence
  from bias. The reference is back after `LOR_RET` = 8 reference cycles without a gap: `lor` falls, `hold` falls
  and the logic waits for lock again (the unit bench: lock again 1.055 us after `lor` fell, 2026-12-21).
- **Loss of lock** (opphase_lock; the sequence, Lock, above). What it detects, in lock:
  - a frequency error: the phase at the reference edges drifting more than `LOL_TRACK` = 3 tenths of a ring
    period a count of N reference cycles (0.47 MHz of the ring, 234 ppm, at N = 64; 0.059 MHz at N = 512),
    measured over the counts it takes that drift to put the phase 5 tenths beyond the tracked value: for a
    steady error e tenths a count, about 5 / (e - 3) counts (a 0.6 MHz error: 3.84 tenths a count, lost some 6
    counts, 4 us, after it starts; 0.8 MHz: some 2.4 counts);
  - a phase excursion: the phase more than 5 tenths (250 ps) from the tracked value, which a jump of more than
    5 tenths shows as the loop pulls the phase back (the accumulator follows the return step by step);
  - a jump: a change of 4 tenths or more (200 ps) between two consecutive samples (one sample, or the two of one
    clk period, or the falling-edge sample of one and the rising-edge sample of the next), which a locked loop
    never makes (its phase moves well under a tenth a cycle, and a sampler's bubble is read within 2 tenths).
    So every jump of the ring against the reference of 4 tenths or more flags it: 4 to 6 tenths (200 to 300
    ps) at once (45 ns in the unit bench's ring), 7 to 10 as the loop pulls them back (within 0.13 us there),
    since the MPD reads a jump modulo a ring period, 7 to 9 tenths as -3 to -1 and a whole period as 0.
  What it does not detect: a drift of up to 3 tenths a count (it is followed: a steady offset of 0.47 MHz or
  less holds lock); a jump of 3 tenths (150 ps) or less; a jump of a whole number of ring periods (500 ps)
  without the loop's return, which the MPD can't see (with the loop it is seen as the loop pulls it back); and
  anything while the flag is low (waiting for lock, holdover) or the reference is lost (that is `lor`).
- **cal_fail**: as above.

A reset in mid-run (`rst_n` low) restarts everything; a write of CTRL with bit 1 (restart) restarts the sequence
(or the preset, with bit 0) and keeps the registers.

## Registers

16-bit, `reg_addr` 0..15. rw: read and write; ro: read only (a write does what is said, or nothing).

| addr | name | bits |
|---|---|---|
| 0 | CTRL (rw, reset 0x0840) | [0] preset; [1] restart (write 1; reads 0); [2] outputs on in the preset (with [0]: the ten enables high from the preset's start, not from the lock flag); [6:4] preset band; [11:8] preset pc; [14:12] the lock count's code c, two's complement: N = 64 x 2^c reference cycles (4 to 512; 0, the reset value, 64; see the sequence, Lock); [15] power-down. A write with [0] or [1] set starts the preset or the sequence; a write that clears [15] after a power-down restarts the sequence; any other write changes the fields alone |
| 1 | STATUS (ro) | [3:0] state; [4] out_en (all); [5] lock; [6] lol; [7] lor; [8] cal_fail; [9] force; [10] hold; [11] capture busy; [12] capture done; [13] lol seen (sticky); [14] lor seen (sticky); [15] preset mode. Write: [13] or [14] set clears that sticky bit, [15] set clears BUBBLES and REFUSED |
| 2 | CAL (ro) | [2:0] band; [7:4] k_lo (the pair is k_lo, k_lo + 1); [11:8] pc; [12] calibration done; [13] pc clamped (round(TRIM_NUM / GAIN) outside 4..19: pc held at 0 or 15, which says the side); [14] cal_fail: a tap of the pair more than 2% from 2.0 GHz; [15] cal_fail: the gain not positive, or so far out that the clamp would leave the bandwidth more than 25% from its aim (all three cleared at a start of the sequence or the preset) |
| 3 | GAIN (ro) | R(k_lo + 1) - R(k_lo), signed, tenths of a ring period over 64 reference cycles |
| 4 | TRIM_NUM (rw, reset 2300) | (4 + pc) = round(TRIM_NUM / GAIN) |
| 5 | ACC_LO (ro) | the accumulator's snapshot, bits 15:0; a write (any data) takes the snapshot |
| 6 | ACC_HI (ro) | the snapshot's bits 31:16 |
| 7 | CAP_CTRL (rw) | [5:0] D - 1 (store every D-th reference cycle's accumulator, D = 1..64); [13] done; [14] busy; write [15] = 1 starts a capture of 128 words |
| 8 | CAP_PTR (rw) | [6:0] read pointer |
| 9 | CAP_DATA (ro) | the capture word at CAP_PTR: the accumulator's bits 15:0; 0 for a word not yet stored in this capture, and in a period in which the capture writes the store (read it once CAP_CTRL shows done); a write (any data) advances CAP_PTR by 1 |
| 10 | BUBBLES (ro) | samples read as bubbles (1 or 2 bits off a rotation), saturating |
| 11 | REFUSED (ro) | samples refused (more than 2 bits off every rotation), saturating |
| 12 | SEARCH (ro) | [9:0] the chosen band's half-period count over 64 reference cycles (128 at 2.0 GHz) |
| 13 | READ_LO (ro) | R(k_lo), signed tenths over 64 reference cycles |
| 14 | READ_HI (ro) | R(k_lo + 1) |
| 15 | ID (ro) | 0x0A01 |

The capture (opphase_regs) stores the accumulator's low 16 bits every D-th reference cycle (counted on the Gray
count) from the write that starts it until 128 words are stored, and a start clears its write pointer, so that
each capture, the first or a later one in the same run, fills words 0 to 127 and stops. It counts the cycles
sample by sample (the rising-edge sample, then the falling-edge one), so that a clk period whose two samples
bring two reference cycles (clk slower than the reference: the ring below 20 times it) gives two words, and
no cycle is lost while each reference cycle is seen by a sample of its own (consecutive samples closer than a
reference period: clk above 60 MHz with its 40% duty). A cycle's word is the accumulator just after the
sample that follows the first sample to show that cycle's count: the first may have been taken before q
settled (up to 0.84 ns after the reference edge, count new and code not yet), the next is half a clk period
later, settled, and before the next reference edge's code arrives: it comes at most a clk period after that
cycle's edge, under 0.26 ns past the next edge while the ring is within 2.5% of 20 times the reference (the
unwrap's own range, steps under 5 tenths), and q moves 0.3 ns or more after its edge. So the word is acc_b16 (both samples of the
period added) when the rising-edge sample showed the count first, and acc_a16 of the next period (its
rising-edge sample added) when the falling-edge sample did. (The word with the period's two samples
added, which the capture stored before, was a cycle old whenever the falling-edge sample showed the count first
before q settled, 8.1% of the cycles at 2.02 GHz in the third review; the accumulator before them, stored before
that, always: the failure notes "Logic: the capture's word a cycle old when the falling-edge sample came first"
and "Logic: the capture dropped reference cycles below 2.0 GHz".) A host takes differences of consecutive words
modulo 2^16 (with D = 64 at a 1% offset: 128 tenths, far inside +-32768). With D = 32 the 128 words span 40.96
us, more than a 31.5 kHz modulation period (31.7 us).

The words are kept in the kit's SRAM macro RM_IHPSG13_1P_64x64_c2_bm_bist (opphase_regs' `u_cap`: 64 rows of
64 bits, one port, one access a clk period; A_DLY tied 1 as its datasheet asks, its test port unused): a pair
of words a row, word w in row w / 2, the even word in bits 15:0 and the odd in 31:16 (bits 63:32 unused). A
period stores up to two words, so each row is written whole in the period that forms its odd word, and an even
word with no odd one after it in its period waits a period in a register: one row write a period at most. A
read of CAP_DATA has the macro read the row at the edge that ends the period with `reg_addr` at CAP_DATA, and
picks the word after the macro's output register, so that `reg_rdata` gives the word at CAP_PTR of the period
before, as for every register. Words not yet stored in this capture read 0 (the macro keeps the last capture's,
or whatever it powered up with). Before the macro the 2,048 bits were flops (2,048 of the logic's 2,614, with a
write enable each and a 128-way read multiplexer), which the flow could not route within its share: the failure
note "Logic: the capture in flops, over the flow's share". `tests/logic/tb_capstore.sv` checks the store on a
known stream (every word back, pairs split over two rows among them, and 0 for words not stored, where the
macro still holds the last capture's); the simulations take the kit's own functional model of the macro
(model/logic_files.py: its file under `$PDK_ROOT`, FUNCTIONAL defined), Yosys and the flow its liberty view.

## Timing

Two clocks, asynchronous to each other: `clk` and `ref_in` (the Gray counter's two flops alone). `clk` runs at
up to about 120 MHz during the band search (the first band at or above 2.0 GHz at the middle tap), so the
logic is to be timed at 8.3 ns, with clk's 40% duty: the falling-edge flops make half-period paths of the high
phase (p1 to ph: 3.3 ns at 120 MHz) and of the low phase (ph, n1 to the rising-edge flops and to the
loss-of-reference logic: 5 ns). q and the Gray count are asynchronous inputs whose first flops (p1, n1) are
synchronisers with half a period to settle; rst_n's release goes through the two-flop synchroniser. Every other
path starts and ends on a rising-edge flop of clk and has a whole period: the decoder, the step and the
accumulator are one stage each, and the sequencer acts on registered readings.

## Checks

- `make logic-lint`: Verilator `--lint-only -Wall` (no waiver for logic/; `logic/lint.vlt` waives two rules
  in the kit's model of the SRAM macro alone) and Yosys (`logic/lint.tcl`: `read_slang` + `synth -top
  opphase_ctrl`, the macro a blackbox from its liberty view): no latch, the one macro and no other cell but
  Yosys's own gates and flops, `check -assert`; it prints the cell count (5576 generic cells with the capture in
  the macro, 2026-12-22, about 600 of them flops; 12131 and 2619 with the capture in flops, and 11932 and 2614
  for the one-module logic before the repairs of 2026-12-22).
- The reset bench (`reset`, Icarus, under a second): rst_n low from power-up with clk and the reference running
  and every input at a known level, then released; every one of the 45 output bits is checked for X or Z at each
  edge of clk and midway from 5 ns into the reset to 300 clk periods after the release, with `reg_addr` walking
  all sixteen registers. It prints `reset_unknown = N` (0 on 2026-12-21, in the logic bench's run above) and
  fails, with no figure, when Icarus is missing, the compile or the run fails, or its output is not whole.
  `signoff sim signoff/opphase.toml reset --corner typ` runs it. A figure is BENCH.NAME, so the specification's
  row (logic.reset_unknown) reads `reset_unknown` from the bench named `logic`, the self-checking bench, which
  runs the same script in its own folder and passes its line on.
- The self-checking bench (`logic`: `sim/logic_bench.py`, seven cases of the loop model with the logic through
  d_cosim, its header lists every check; "The loop model", The bench logic). Its fixed typical-corner parameter
  file `sim/logic_params.inc` is written by `make logic-params FROM=... RUN=... COMMIT=...` (the script's
  `--write-params`), which names in it the run and the commit it came from; the file of commit 5af1b1f comes
  from the bench model's run at the typical corner of 2026-12-21 (the blocks of dfa7aad). At 5af1b1f
  (`signoff sim signoff/opphase.toml logic --out build/signoff/logic`, two cases at a time, 2026-12-21, model):
  cases 6, failures 0, reset_unknown 0. cold: the lock flag rose once, 10.271 us after the release; lor: lor
  3.10 reference periods after the last edge with hold in the same nanosecond, lock low and the outputs on in
  holdover, the ring held within 0.228%, lor low 80 ns after the reference's return and lock again 1.561 us
  after that; off5: preset band 5 locked, lost lock at 5.100 us (0.10 us after the reference moved 5% up) and
  stayed at 2.0320 GHz against 2.1000; calfail: cal_fail at 9.919 us, no lock, no output; reset: lock again
  9.611 us after the second release; capture: both captures (D = 3, then D = 1) matched the accumulator's
  course to 0 tenths at the alignment their starts give, over a 7-tenth course. 387 s of CPU (292 user, 95
  system), 4.0 minutes wall. The three capture slips of the logic failures page's capture note, each a
  throwaway edit in a scratch copy, failed the capture case (1, 4 and 2 failures); the logic's fault
  (`tests/faults/logic_unwrap_sign.patch`, applied with `patch -p1` in a copy) failed the cold case: no lock,
  the loop still open at 1.972243 GHz at the end (4 failures).
  With the repairs of 2026-12-22 and the capoff case, at commit 317cff1 (`signoff sim signoff/opphase.toml logic
  --out build/h-logic/logic2`, LOGIC_BENCH_WORKERS=1, 2026-12-22, model, the parameter file of commit 732b923):
  cases 7, failures 0, reset_unknown 0. cold: the lock flag rose once, 8.951 us after the release; lor: lor 2.10
  reference periods after the last edge with hold in the same nanosecond, the ring held within 0.114%, lor low
  85 ns after the return and lock again 2.676 us after that; off5: lost lock at 5.100 us, 2.0320 GHz against
  2.1000; calfail: cal_fail at 9.919 us; reset: lock again 9.641 us after the second release; capture: both
  captures within 1 tenth of the course (D = 3 at -1 edges, D = 1 at +0); capoff: band 5 at its top end, 2.03202 GHz against
  20 x 103.125 MHz (-1.478%), the 128 words at 0 tenths from the course at the start's alignment. 282 s of CPU
  (213 user, 70 system), 4.7 minutes wall. The six cases that were there before printed every line the same as
  the one-module logic before the repairs (commit b861090, `python3 sim/logic_bench.py` in a copy of it,
  LOGIC_BENCH_WORKERS=1, 2026-12-22, model: 242 s of CPU). The bench model at the typical corner (`signoff sim
  signoff/opphase.toml model --corner typ`, 2026-12-22, its block benches on the schematic) met every row with this
  logic (commit 317cff1: lock_time 9.651 us, bandwidth 1.94 MHz, trim_taps 0.635 %, peaking 0.8197 dB, holdover
  0.1132 %; 666 s of CPU, one block bench at a time) and printed every figure the same with the logic of commit
  b861090 (in a copy of it, two block benches at a time: 668 s of CPU).
- The unit bench (`tests/logic/`, run by pytest): the decoder against the model's reading
  for all 1024 codes, the reset bench's script on a stand-in with an unreset and an undriven output and on a
  source that does not compile, and the sequence around a behavioural ring: three ring speeds, two gains (pc 14
  and 7), sampler bubbles in 3% of the codes, a ring that reaches no 2.0 GHz (cal_fail, neither reason bit),
  the clamp at both ends (a gain of 0.62: 2300 / 101, pc 15; TRIM_NUM 540: 540 / 162, pc 0; CAL[13] each), a gain
  too far out for it at both ends (0.45 of the gain, TRIM_NUM 480: cal_fail, CAL[15]), a pair with a tap beyond
  2% on either side (2.17% above, 2.21% below: cal_fail, CAL[14]), the lock count at five codes (an open ring
  1 kHz off: the flag one count after the preset's write, to 20 ns), a locked phase drifting 1 tenth a
  microsecond for 11 us (no loss of lock), one drifting 4 tenths a microsecond from 10 us (0.4 MHz, between lock's
  acceptance and the locked state's tracking: held) and one drifting 6 from 10 us (the loss 2.5 us on, no lock
  again), steady offsets of 0.2, 0.25 and 0.3 MHz from the loop's closing (lock once, no loss in 30 us), the reference lost and back, the preset, a reset in mid-run, ring phase jumps of 2 to 10 tenths and of -4
  (loss of lock for 4 and more, within 0.1 us for 4 to 6 and 0.5 us for 7 and 9; none for 2 and 3), and captures of an open ring 12 MHz above and 17 MHz below 2.0 GHz (D = 8 and
  3: 9.61 and -5.13 tenths a word against 9.6 and -5.1). Beside it, one bench a module on a known
  stream with a known answer (tests/test_logic_modules.py): tests/logic/tb_capture.sv (opphase_regs fed by
  opphase_mpd_acc: a ring 1.5% below and 1% above 2.0 GHz with a modulated phase, D = 1 to 3, every word against
  the code's course in closed form at the alignment the start's write gives, the reference's edges on both sides
  of both samples and clk periods with two reference cycles counted), tests/logic/tb_lock.sv (opphase_lock:
  steady drifts of 0.5 to 5 tenths a count, before and after lock, and jumps of 2 to 8 tenths in one sample or
  split over two), tests/logic/tb_lor.sv (opphase_lor: the reference's edges 0.3 ns either side of each sample,
  stopped and back, and running with clk at 62.5 and 139 MHz); tests/logic/tb_trim.sv runs the sequencer's
  calibration decisions (tests/test_calibration.py). None is a row of the specification (Icarus, RTL).

### Which check caught which slip

Each repair of 2026-12-22 undone by a patch whose first line is "deliberate test bug", applied with `patch -p1`
to a copy of the tree outside it, and the checks run there (RTL; the logic bench on the model from its fixed
parameter file, in copies of commit 317cff1, 2026-12-22). The first of them is the logic's `[[fault]]`
(tests/faults/logic_capture_old_word.patch, in place of the unwrap's sign slip, which the cold case found at
once): a slip the capture had, which every case but capoff passes. The others are not in the tree. The logic
bench was not run on the two lock slips.

| slip (the repair undone) | caught by | not caught by |
|---|---|---|
| capture: the word of a cycle first seen by the falling-edge sample taken just after that sample (the `[[fault]]`) | tests/test_logic_modules.py (tb_capture: 9 of 127 words wrong at 1.5% below and 7 at 1% above, at D = 1, most of them a cycle old); the logic bench's capoff case (9 of 128 words a cycle old, 3 tenths off: 1 failure) | tests/test_logic_unit.py (its captures check the mean slope); the logic bench's other cases |
| capture: one store a clk period, the count cleared (a cycle dropped below 2.0 GHz) | tests/test_logic_modules.py (tb_capture at 1.5% below: 126 of 127 words wrong at D = 1, 105 at D = 3); the logic bench's capoff case (two cycles dropped, 104 words off by up to 6 tenths: 1 failure) | tb_capture at 1% above (no period with two cycles); tests/test_logic_unit.py |
| lock: the tracked value one tenth a count | tests/test_logic_modules.py (tb_lock: drifts of 1.5 to 3 tenths a count lose lock, 6 tests) and tests/test_logic_unit.py (steady 0.2, 0.25, 0.3 MHz and a 0.4 MHz drift lose lock, 4 tests) | |
| lock: no jump detector | tests/test_logic_modules.py (tb_lock: jumps of 4, 5, 6, -4 tenths and split ones held, 6 tests) and tests/test_logic_unit.py (the ring's jumps of 4, 5, -4 tenths held, 3 tests) | the ring's jumps of 6 and more (flagged by the loop's return) |

