# MPD bench: the fast run stopped on a time step in an output buffer's cascode

**Seen.** Every run of the MPD bench at the fast corner on the ring with its bottom-plate resistors stopped before
its reading: the clean-clone runs of commits 086a59f and 6243a57 (2026-12-20, schematic) at 442.345 ns on
"Timestep too small ... trouble with xbf9.xqd:npn13g2_nx_vbic-instance", after a search that had found
2.02 GHz in band 6 at vint 0.5436 V; a copy with rshunt 1e12 on the same device at 32.345 ns; the ring rework's
run at 172.345 ns on "The temperature limiting function received NaN" in the same device. XQd is the cascode of
cml_buf's output gate that takes the phase's low half to outp.

**A design fault found there.** The cascode was saturated by design. Its base was on vdd25 and its collector is
outp, whose low level is the output swing (0.4 V) below vdd25, so in each low half of the phase its base-collector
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

**Cause of the stop: not found, and not the buffer alone.** Every stop recorded falls 345 ps after a reference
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

**Open.** mpd_reading at fast has no figure. Next: the samplers' and ref2cml's HBTs at the clock edge (their
base-collector voltages, as the buf bench now prints them for the buffer), and which device first returns NaN. By
construction (read from the netlists, not simulated here) mpd_sampler's cascodes XQk1/XQk2 have their bases on vdd25
and their collectors on the latch nodes, as XQd had, and each ring stage's on transistor has its base at the
previous stage's high level and its collector at its own low level: both stand about one swing (0.4 V) forward.
