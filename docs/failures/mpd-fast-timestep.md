# MPD bench: the fast run stopped on a time step at the samplers' clock edge

**Seen.** Every run of the MPD bench at the fast corner on the ring with its bottom-plate resistors stopped before
its reading: the clean-clone runs of commits 086a59f and 6243a57 (2026-12-20, schematic) at 442.345 ns on
"Timestep too small ... trouble with xbf9.xqd:npn13g2_nx_vbic-instance", after a search that had found
2.02 GHz in band 6 at vint 0.5436 V; a copy with rshunt 1e12 on the same device at 32.345 ns; the ring rework's
run at 172.345 ns on "The temperature limiting function received NaN" in the same device. XQd is the cascode of
cml_buf's output gate that takes the phase's low half to outp. Later stops (below): 412.345 ns on the bias
block's xq0 (commit f8108da, 2026-12-21) and 122.345 ns on xbf9.xqd again (the whole run of 0be82fa, 2026-12-21).

**A design fault found first, in the output buffer.** The cascode was saturated by design. Its base was on vdd25
and its collector is outp, whose low level is the output swing (0.4 V) below vdd25, so in each low half of the
phase its base-collector
junction stood 0.4 V forward. The same held for every pair in the cell whose base swings at its collector's level:
the gate's upper pair (q's high level is vdd25), the latches' data and regenerating pairs (a 0.4 V swing) and the
enable stage's cascodes (base on vdd25). The buf bench, given a figure for each HBT's largest base-collector voltage
over its toggle runs (the cell of commit 845746d; signoff sim at fast and ngspice on the same deck at slow,
2026-12-21; transistor schematic), read XQd 0.41 V forward at slow and at fast, XQu1/XQu2 0.39 to 0.42 V, the
latches' pairs 0.43 to 0.46 V, the enable cascodes 0.38 V.

How far forward is too far, from the kit's model: one npn13G2 Nx=1 with a forced emitter current (100 uA, 300 uA,
672 uA and 1.3 mA), its base at 0 V and its collector swept from 1.0 V to -0.8 V (ngspice dc, the kit's corner
HBT models hbt_wcs at 100 C, hbt_typ at 27 C, hbt_bcs at -20 C; a scratch deck, 2026-12-21). The share of the
emitter current that no longer reaches the collector:

| base-collector forward | slow (100 C) | typical (27 C) | fast (-20 C) |
|---|---|---|---|
| 0.25 V | 0.01 to 0.03% | 0 | 0 |
| 0.30 V | 0.06 to 0.15% | 0 | 0 |
| 0.40 V | 1.2 to 2.3% | 0 | 0 |
| 0.45 V | 4.2 to 9.7% | 0.02 to 0.04% | 0 |
| 0.50 V | 9.8 to 33% | 0.12 to 0.29% | 0 |
| 0.60 V | | 3.8 to 9.5% | 0.07 to 0.15% |

An npn13G2v (Nx=1, 90 and 112 uA) about the same (2.2% at 0.40 V at slow). So the cell's 0.41 to 0.46 V
was a few per cent into saturation at slow, and at fast (where the stops happened) still inside the model's
forward-active range at DC.

**Fix (blocks/cml_buf.sp, commit f8108da).** The enable stage's and both latches' loads hang from a node vt, 0.12 V
below vdd25 (rppd 0.25 kOhm carrying their five units, a ratio of rppd at every corner; 300 fF of cap_cmim to
vdd25); XQd's base and the enable cascodes' bases are on vt; the latches and the enable stage swing 0.25 V
(loads 2.5, 0.83 and 2.8 kOhm) instead of 0.4 V. The output gate, its tail and its loads are as they were. The
sum of the forward voltages along the output stack (top level, lower pair, tail) is set by the supply, the swing,
three Vbe and the tail's 0.2 V; vt's drop moves part of it from the top level to the lower and clock pairs, and
0.12 V leaves the two at about the same worst (0.2 V left the lower and clock pairs at up to 0.38 V). No method,
tolerance or option changed.

**After.** The buf bench on the cell of commit f8108da, the bench still with its 100 MOhm shunt so that the former
cell compares (signoff sim, 2026-12-21, transistor schematic); the bench has no shunt now, and the cell's header
has every HBT's worst Vbc and Vce at each corner from its runs without it (worst Vbc 0.31, 0.30, 0.30 V):

| | typical | slow | fast |
|---|---|---|---|
| worst base-collector forward, any HBT | 0.31 V (XQs2) | 0.30 V (XQs2) | 0.31 V (XQcm1) |
| XQd | 0.28 V | 0.28 V | 0.28 V |
| worst Vce, npn13G2 / npn13G2v | 1.09 / 1.53 V | 1.00 / 1.51 V | 1.14 / 1.61 V |
| min_pulse_pct | 49.09 | 48.14 (48.55 before) | 49.43 (49.41) |
| swing_mv | 342.9 | 321.9 (322.4) | 359.0 (358.9) |
| duty_pct | 50.12 | 50.04 (50.11) | 50.14 (50.15) |
| power_mw | 3.225 | 2.759 (2.759) | 3.774 (3.774) |
| load_inp_ff / load_inn_ff | 3.151 / 3.208 | 3.981 / 4.052 (3.958 / 4.040) | 2.479 / 2.551 (2.468 / 2.543) |

The figures in brackets are the former cell's in the same deck (slow: ngspice on the deck signoff wrote, fast:
signoff sim; 2026-12-21); at typical the former cell's operating point failed (the failure note "cml_buf: the
buffer bench's operating point at typical"), so it has no figure there. The ring sees 0.3 to 0.6% more load.

**The MPD bench after the fix** (signoff sim signoff/opphase.toml mpd, the cell of commit f8108da, 2026-12-21,
transistor schematic, one core each, with about eight other runs on the machine's eight cores):
- typical: ran whole: the search ended in band 4 at vint 0.6544 V in 5 windows, the reading from 147 ns:
  freq_err_mhz 0.0211 (mpd_freq_mhz 2020, edge_freq_mhz 2019.979, bubbles 0); 2,049 s of CPU, 37.0 minutes.
- fast: the search ended in band 6 at vint 0.5437 V in 5 windows (as before the fix), the reading from 137 ns;
  the run stopped at 412.345 ns on "Timestep too small; time = 4.12345e-07, timestep = 1.25e-23: trouble with
  xbias.xq0:npn13g2v_nx_vbic-instance" (the bias block's HBT), after warnings "singular matrix: check node
  xs6.ap" (a sampler's load tap); no reading; 2,181 s of CPU, 39.6 minutes.

**The stop after the buffer fix (as first recorded, 2026-12-21).** Every stop recorded falls 345 ps after a reference
rising edge begins (edges at 2 ns + k x 10 ns): 32.345, 172.345, 412.345 and 442.345 ns, with xbf9.xqd, then
xbias.xq0 named, and a sampler's node in the singular-matrix warnings. The same instant of the reference cycle each
time points at the reference's path, which switches just after its edge (refbuf, ref2cml, the ten samplers, and vbcs
under their tails), rather than at one device: the device that the simulator names is the one whose step failed
last, not necessarily the event's source (not measured here). The saturating cascode was a fault of the cell
(fixed); in one form of the run the former cell stopped and the new one did not, but the fix did not end the stop of
the bench as it stands. Copies of the fast deck, for diagnosis only (not fixes; ngspice on the deck signoff wrote
for the run above, 2026-12-21): with rshunt 1e12 added, the former cell (845746d) in place of the new one stopped at
32.345 ns on xbf9.xqd (175 s of CPU), as the copy of 2026-12-20 had, and the cell of f8108da ran past the first
window at 70 ns (695 s; stopped there to free the core); the former cell with selft=0 on its XQd alone (its
self-heating node off) ran past 70 ns too (stopped there, 638 s), so in that form the stop was in the saturating
cascode's thermal node. A copy with selft=0 on the ten samplers' HBTs (the kit's answer to such stops, in the known
traps of this machine; a model change, so a diagnosis and not a fix) had reached its fourth window (127 ns) after 27
minutes and no further window in the next 18 (45 minutes of CPU where the run above reached 412 ns in 36), and was
stopped unfinished; one with selft=0 on every HBT of the deck was stopped unfinished for the same reason.

**Cause (found 2026-12-21): the solver's iteration on a sampler latch regenerating from balance diverged.**
The runs, all at fast on commit 5b7cd48, whose cells are those of 0be82fa (transistor schematic):
- signoff sim signoff/opphase.toml mpd --corner fast: the same search as the whole run (band 6; vint 0.5155,
  0.5423, 0.5436 V) and the same stop at 122.345 ns on xbf9.xqd (736 s of CPU, 12.3 minutes).
- ngspice on that deck with every node saved: the same stop. The simulator's time points at each reference
  edge follow the source's breakpoints (the edge's start and its end 200 ps later; steps of 1, 2, 4 and 8 ps
  after each, then the 10 ps largest step), so every edge is passed on the same grid, and edge + 345 ps is
  its 13th 10 ps point: the one just after the ckp - ckn crossing at the samplers (122.32 to 122.33 ns here).
  The steps before the stop were all 10 ps and accepted; the failure is at the step from 122.345 to 122.355 ns.
- The same circuit restarted at 121.895 ns from that run's node voltages (each as an .ic, the Sparse solver,
  31 s a run): stopped at the same instant. Restarted without the ten buffers (with and without the dividers),
  without the dividers, without the samplers, without the samplers and the reference's path, with the ring's
  phases replayed by PWL sources (with and without the buffers, dividers and samplers), with 1 fF added on an
  unrelated logic input, or from 121.495 ns, it ran through (ten runs). With 5 ps as the largest step
  it ran through too (diagnosis only; the bench keeps its 10 ps). So the stop is not one block's property but
  a failure of the solver at one step, which any small change of the state moves.
- That restart under gdb with the floating-point invalid-operation trap on, and every Newton iteration's node
  voltages read from the solver's vector: on the first attempt at the 10 ps step, iteration 4 moved sampler
  xs3's master (mp - mn) from -10 mV to +189 mV and xs8's from +10 mV to -189 mV (xs3 and xs8 take p3 and p8,
  either way round), iteration 5 back to +5 mV, iteration 6 to +25 V and +75 V; the iterates then grew to
  10^6 V, and the kit's VBIC model, evaluating xs3.XQm3 (the master's cross-coupled pair) at iteration 16's
  voltages, took the square root of a negative number (-1e-7): the first NaN, on every node from iteration 17.
  The step was cut 8-fold down to 1e-22 s, each retry starting from the NaN iterate, to the "Timestep too
  small" stop. At that edge both samplers' masters stood within 7 mV of balance when their regeneration tails
  came on.
- The device a stop names is the last VBIC instance that limited its junctions in the failed iteration; with NaN
  on every node that is the end of the model's list: xbf9.xqd is the deck's last npn13G2 (the last buffer's
  last HBT). The singular-matrix warnings (xs6.ap, xv2ip.xrg's internal node) come after the NaN. The named
  buffer, the bias block's HBT and the self-heating node were where the NaN showed, not where it arose.
- One sampler on DC levels of the clock and the data (fast, 0.02 ps steps, the growth of a 0.1 mV imbalance
  from 1 to 10 mV): the master's regeneration time constant at balance 10.7 ps, the slave's 7.7 ps. On a
  trapezoidal step h the discretised latch's pivot is 1 - h / (2 tau): 0.53 and 0.35 at the bench's 10 ps, so
  the iteration on a latch near balance had little room. At typical and slow the same pairs have less gm (a
  higher temperature) and larger junctions, so they regenerate more slowly (not measured here), which fits
  the stops at fast alone.
- Not reproduced in a smaller circuit: ten samplers on ref2cml with each phase from its own ideal source behind
  50 Ohm, the crossings swept through the decision point by 0.5 ps a cycle (within 1 mV of balance at the
  edges), 10 ps steps at fast, 460 ns (ngspice, 755 s): it ran through with the former cell, as with the new
  one. In the MPD bench two samplers reach balance together on the same two soft ring nodes.

So the stops were the samplers' latches, regenerating from balance at fast faster than the bench's step can
follow, and the solver's divergence on that step. The saturated HBTs (the buffer's cascode, and in the sampler the
slave's data pair at 0.49 V, the latches' pairs and cascodes at 0.40 V) were faults of their own, at slow; at
fast, where the runs stopped, they stood inside the model's forward-active range.
Copies with rshunt or selft=0 (the section above) are small changes of the state, which move the stop.

**Fix (blocks/mpd_sampler.sp).** Both latches' cross-coupled pairs are degenerated, and both latches swing less:
- the master's pair XQm3/XQm4 reaches hm through 0.33 kOhm each (rppd w=1.5u l=1.66u), the slave's XQs3/XQs4 hs
  through 0.5 kOhm each (w=1u l=1.66u); at fast the regeneration time constant at balance is now 24.9 ps in the
  master and 17.1 ps in the slave (the same one-sampler deck), the pivot at a 10 ps step 0.80 and 0.71, and the
  pairs stay linear over 18 and 28 mV more of difference;
- the master's loads are 0.5 over 1.77 kOhm (3.0 before) and the slave's 2.29 / 2.27 kOhm (4.0 before), so the
  master holds about 0.27 V and the slave swings about 0.24 V (0.40 and 0.37 V before): the slave's data pair,
  the latches' pairs and the cascodes XQk1/XQk2 (bases still on vdd25, the held low node 0.27 V under them)
  now stand at most 0.29 V forward at every corner, as cml_buf's do, where they stood 0.40 to 0.49 V.
The data pair, its tail and its taps are as they were, so the ring sees nearly the same input (below). The
regeneration costs resolve time only (resolve_ns 0.38 / 0.49 / 0.18 at typical / slow / fast, within a 10 ns
cycle), and the decision point moved from about 30 ps before the clock crossing to 7 to 29 ps after it (the
master lags its input less and takes longer to regenerate), the same for all ten samplers. No method,
tolerance, option or time step changed.

**After.** The MPD bench with the sampler of this revision (signoff sim signoff/opphase.toml mpd at each corner,
2026-12-21, transistor schematic, one core each on a machine carrying 7 to 11 runs on its 8 cores):

| | typical | slow | fast |
|---|---|---|---|
| search: band, vint, windows | 4, 0.6543 V, 5 | 2, 0.6889 V, 5 | 6, 0.5437 V, 5 |
| reading from | 147 ns | 147 ns | 147 ns |
| freq_err_mhz (limit 1) | 0.0411 | 0.1494 | 0.00055 |
| mpd_freq_mhz / edge_freq_mhz | 2020 / 2019.959 | 2020.3125 / 2020.163 | 2020 / 2020.0006 |
| bubbles | 0 | 0 | 0 |
| CPU, wall | 2,135 s, 35.8 min | 1,711 s, 28.6 min | 2,955 s, 50.2 min |

The fast run passed the edge at 122 ns and every edge after it to its end at 467 ns. The reading is a count of
phase steps over 32 cycles, so it moves in steps of 0.3125 MHz: the slow figure is that step's remainder (the
whole run of 0be82fa read 0.0131 and 0.0843 MHz at typical and slow with the former cell). The three corners
took 6,801 s (113 CPU minutes) against the bench's share of 100 (the open items' row mpd-share). The same deck
at fast to 120 ns, the former cell against this one, side by side on the same machine (ngspice on the deck
signoff wrote, 2026-12-21): the former cell 73,314 Newton iterations in 12,175 time points and 650 s of CPU,
this one 73,244 in 12,175 and 666 s: the solver's work is the same, and the four resistors a sampler adds cost
2.4%. The sampler bench (the cell's header) reads 0.07 to 0.17% more ring-side charge than with the former
cell; the ring, bias, ref2cml and loop benches, which hold the ten samplers, were not rerun for it.

**Open.** Nothing of this stop. The step after the clock crossing is still where a sampler near balance is
hardest for the solver; a change that makes the latches regenerate faster again should be checked by the MPD bench
at fast. Other HBTs that stand more than 0.30 V forward in this bench's circuit (the dividers, the ring's replica,
ref2cml's driver) are a find in the open items (row hbt-forward).
