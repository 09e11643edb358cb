# Power-up: what sets it and the start

Every figure here is of the transistor schematic; none is of a layout. "The ring deck" is a development deck written
for this work and not in the project: the bias block, both V-to-Is, both pumps idle (pc = 8) with the loop filter on
vint and vprop, and the ring loaded as in the top (ten output buffers on their lanes, ten samplers on ref2cml with
its reference low, two dividers and four div_dummy, every load on the bias block's vbcs), vint held at the corner's
2.0 GHz point (band 4 at 0.6287 V, band 2 at 0.6594 V, band 7 at 0.6973 V: the ring bench's of 2026-12-20), supplies
from 0 V in 1 ns, 10 ps steps, 150 ns, the blocks of commit 0bbd6f7 (2026-12-21). The bias bench's own power-up
(`powerup_ns`, commit a3605cb on) is the same circuit at band 4 and vint 0.6 V at every corner. "The light ring
deck": the ring deck with the ring's loads replaced by 60 fF a phase and the top's load on vbcs by the stand-ins of
benches/vbcs_load.inc (collectors ramped with the supply).

**Seen.** The ring reached 0.1% of its frequency at 150 ns only 46.8 / 57.7 / 42.0 ns after the ramp (typical /
slow / fast). Node by node at typical (the last time each node's 1 ns mean is outside 0.1% of its value at 150 ns;
the 0.5% time in brackets):

| node | what it is | 0.1% at (ns) |
|---|---|---|
| k2, vbg | the bandgap loop: Mo's gate, the bandgap node | 23.3 (19.9), 26.6 (20.2) |
| c0, vbcs | the vbcs loop's dominant node, vbcs | 27.2 (23.0), 40.1 (24.2) |
| the sinks' emitters | ib_ring, ib_v2i, ib_int, ib_prop (their currents) | 43.6 to 44.0 (39.8 to 39.9) |
| ngc, ndc | v2i_prop's fixed current's gate | 50.9 (42.3) |
| ictl | the ring's control current | 43.8 (42.1) |
| vpg | the replica loop's output | 46.2 (43.7) |
| vcm | 0.584 at 45 ns to 0.693 V at 150 ns | 125.9 |
| the pumps' vbn | cp_prop 0.22 V, cp_int 0.14 V at 150 ns of 0.43, 0.40 | past 150 |

The same chain at slow: k2 44.2, vbg 48.1, vbcs 48.7, the sinks 53, ictl 52.1, vpg 58.7 (0.5% at 51.4), the ring
57.7 ns; at fast: vbg 30.2, vbcs 32.1, the sinks 35.3, ictl 43.4, vpg 42.5, the ring 42.0 ns.

**Cause.** A chain, each stage waiting for the one before:
1. The bandgap loop starts slowly and rings. Its start device Msd (hv nmos 1u/1u) slews k2 at about 40 mV/ns (its
   body effect turns it off as vbg rises); from the ramp vbg reaches 0.1% at 26.6 ns. Near its operating point the
   loop is underdamped: a 2 uA, 1 ns kick into k2 rings at about 55 MHz and settles to 0.1% of the unit tail in 18
   ns, and its ac response from a current into k2 to vbg peaks by 1.77 dB at 45 MHz (this block with the top's
   vbcs load, its sinks into their users' diode voltages; a deck written for this design, not in the project).
2. vbcs follows through Mc's 100 uA into c0's 0.8 pF (1.73 V, about 14 ns of slew), then the sinks.
3. v2i_prop's fixed current (82% of ictl) waits for ib_v2i, and then for its own reference chain: 20 uA slews its
   gate line (XMPb, XMPm, XMT1, XMT2: about 0.24 pF) over 1.6 V in about 13 ns, and when XNs turns on while ndc is
   still high, xdc falls to about 0 V and XMDc, bounded by its 52 kOhm to about 27 uA against XNs's 20, lifts it back
   at about 80 mV/ns. With ideal bias outputs from 1 ns (the light ring deck) the ring still took 28.6 ns to 0.1%
   (v2i_prop's current 29.3 ns, v2i_int's 30.5 ns); with ideal bias outputs and an ideal ictl, 11.2 ns (the replica
   loop and the ring's heating).
4. v2i_int's mirror gate line ngi is pulled down only by XRF (50 kOhm on 0.5 pF of gates): after the ramp nc fell to
   0.3 V while XMPd stayed off, and its current overshot by 45% (a deck of both V-to-Is into the ring's diode with
   20 uA into ib_v2i from 1 ns, typical; written for this design, not in the project): 0.1% at 30.2 ns.
5. vcm: its 2 kOhm and 10 pF (20 ns) from 0 V, and then the pumps' replica amplifiers: each slews its 2 pF on vbn
   with 1 uA (0.5 V/us), so for about a microsecond the sources run against sinks that are off and cp_prop's
   difference (up to 48 uA at pc = 8) flows into vcm through its dummy side: vcm +85 to +96 mV at 150 ns at the three
   corners. The ring's frequency moves by about 3.5 ppm a mV of vcm (vprop follows it through cp).

**Tried** (the bias block with the top's vbcs load and both pumps, typical, the unit tail's time to 0.1%: 33.4 ns
with the block as it was; decks written for this design, not in the project):
1. k2 joined to vbg by an hv nmos 4u/0.45u during a 3 ns one-shot: 36.0 ns. The joined node carries M2's copy of Q1's
   current, which grows with vbg: vbg ran up to 1.24 V and the loop then rang.
2. A start device as Msd, pulse-gated, 10u/0.45u (3 ns one-shot): 55.6 ns; with an 8 ns one-shot 54.6 ns; 1u/1u
   (twice Msd) with the 8 ns one-shot 41.6 ns. Every stronger start pushed vbg past its value and excited the loop's
   ringing (vbg +3 to +8% at 20 ns).
3. c0 held during the one-shot at two diode drops (npn13G2v Nx=2 and Nx=1 diodes in series, fed by a pulse-gated
   pmos: about 0.13 V under c0's value) with Rqb bypassed: 43.9 ns: c0's jump of 1.5 V couples through Mc's
   gate-drain capacitance into k2 and rings the reference. Q0 and Mc three times over during the one-shot loaded k2
   with 0.6 pF of gates and slowed the reference further.
4. The bandgap loop damped by 0.1 to 0.2 pF from k2 to vsw: the peaking goes (0.2 dB at 0.1 pF, 56 MHz; none at
   0.15 pF, 45 MHz) but Msd's start slows with k2's capacitance (48 and 57 ns); a capacitor on vbg or a series RC from
   k2 to vsw made the loop oscillate. With 0.12 pF and the pulse-gated 10u start device, 58 ns (k2 carried up with
   vsw through the capacitor when Msw closes).
5. In v2i_prop, a pull-down on ndc while its follower is cut off (hv pmos 4u/0.45u, gate xdc, source ndc): no gain;
   with the line boosted (an ideal 100 uA into ib_v2i for 2 ns) ndc undershot by 72% after xdc's crash and the current
   settled later (0.1% at 26.9 against 26.3 ns).
6. In v2i_int, the same pull-down on ngi (hv pmos up to 40u/0.45u, gate nc): no gain, the hv threshold is larger than
   the gap that opens between ngi and nc.
7. In the bias block, a one-shot of en25's rise (rhigh 1 MOhm into 0.2 pF: 140 to 210 ns, re-armed while en is low)
   joining vcm to a 600 + 600 Ohm divider of vdd12 through lv switches, so that vcm sat within 3 mV of vdd12/2 from
   about 20 ns and the pumps' start could not move it (commit 6ebc4ac): powerup_ns 62.09 ns at typical against 46.55
   (the bias bench, signoff sim of 6ebc4ac and a3605cb, 2026-12-21). When v2i_prop's pair tails come on, about 30 ns
   after the ramp, XM1's gate-source capacitance puts some 26 fC into vprop; with vcm held stiff vprop - vcm rose to
   +10.5 mV (+4.2 mV with vcm on its own 2 kOhm; the light ring deck, typical), which relaxes over
   rp x cp (18.5 ns) and ran the ring up to 0.18% fast at 50 ns. Withdrawn (bc4a10b).

**Fix** (what the blocks now carry; each leaves its block's operating point as it was):
- cp_prop, cp_int: an hv nmos from vdd12 into vbn with its gate on the replica's node r, which charges vbn while the
  sinks are off and stops a threshold below vbn's value (their headers): from the ramp cp_prop's vbn reaches 0.42 V
  by 80 ns at typical, where it took 300 ns to 0.41 V, and vcm, which the sources' start had moved by +85 to +96 mV
  at 150 ns, peaks at +32 mV near 60 ns and is back within 8 mV of vdd12/2 by 95 ns (the light ring deck,
  typical).
- v2i_int: a one-shot of the supply's rise that pulls ngi down for its first few ns (its header): 0.1% at 18.5 ns
  against 30.2 in the deck of item 4 of the causes.
The bandgap loop, vbcs and v2i_prop's reference chain are unchanged: no start tried there brought them to 0.1%
sooner, and a change of the bandgap loop's compensation moves the swing reference's noise, the jitter's largest
source.

**After.** The bias bench prints the power-up on the ring as the top loads it (band 4, vint 0.6 V; powerup_ns, and
each node's time to 0.1% of its value over 100 to 110 ns), signoff sim at each corner, 2026-12-21, schematic:

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| powerup_ns | 46.55 | 47.18 | 59.26 | 58.74 | 43.96 | 38.37 |
| pu_freq_ghz (100 to 110 ns) | 1.97644 | 1.97694 | 1.54381 | 1.54413 | 2.47174 | 2.47206 |
| pu_drift_ppm (90 to 100 ns) | -42.7 | +158.8 | -49.9 | -101.9 | -13.9 | -181.5 |
| pu_vbg_ns | 27 | 27 | 48 | 48 | 30 | 30 |
| pu_vbcs_ns, pu_vrefsw_ns | 40, 28 | 40, 28 | 50, 36 | 49, 36 | 33, 21 | 33, 21 |
| pu_itail_ns, pu_iv2i_ns | 44, 44 | 44, 44 | 107, 53 | 109, 53 | 36, 36 | 36, 36 |
| pu_ictl_ns, pu_vpg_ns | 44, 47 | 44, 45 | 56, 60 | 52, 59 | 43, 40 | 36, 38 |
| pu_vcm_ns | 110 | 101 | 110 | 110 | 94 | 110 |

"Before" is commit a3605cb (the blocks of 0bbd6f7), "after" bc4a10b (the pumps' and v2i_int's helpers). The
stand-in's figures are the same in both to every printed digit (the bias block is unchanged). The settled window
itself moves: before, vcm was still climbing towards +90 mV at 100 to 110 ns, so the window's frequency sat 130 to
250 ppm under the one it reaches at vcm's value; after, vcm's bump from the pumps' start (+32 mV near 60 ns at
typical) is returning through the window, hence the larger drift figure. A node that reads 110 is still moving by
more than 0.1% at the run's end (vcm at each corner, and at slow the tail probe and the pumps' sinks). The power-up
is the same within a ns at typical and slow and 5.6 ns shorter at fast; no bench's settle can shrink on it.

**What is left.** The power-up stays over the 30 ns aimed at. A start of a few ns needs (1) the bandgap loop damped
and its start device strong enough to bring it near its operating point without overshoot, with its noise measured
again; (2) v2i_prop's reference chain faster in large signal (its gate line's 20 uA, XMDc's 52 kOhm), which the ring's
bias rework (a larger ictl, the V-to-Is scaled) changes anyway; (3) then the replica loop and the HBTs' heating,
about 11 ns with every bias ideal.

