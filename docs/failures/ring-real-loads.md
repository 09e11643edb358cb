# Ring: 2.0 GHz in the slowest band once the real next stages loaded the phases

**Seen.** The ring bench loaded each phase pair with stand-in inputs (three npn13G2 Nx=3 pairs on 600 uA and 20 fF
of wire a side). With the blocks the top wires to the phases in their place (ten cml_buf, ten mpd_sampler, five
cml_div2, ref2cml) and the ring's own 5 fF of wire a phase, the ring ran far faster at typical: band 0 from
4.38 GHz (vint 0.3 V) to 5.40 GHz (0.9 V), band 7 from 1.68 to 2.27 GHz, band 4 at 2.75 GHz at vint 0.6 V.
2.0 GHz lay only in band 7 near vint 0.4 V, against band 4 at vint 0.67 V with the stand-ins, and the lowest
frequency (1.68 GHz) was close to the 1.8 GHz row.

**Cause.** The stand-ins loaded a phase far more than the real inputs do (a cml_buf's emitter follower, a
sampler's data pair, a divider's follower), and the 150 um route from the ring to those blocks was counted in the
stand-ins, not in the ring.

**Fix.** The route is now the ring's own wire load (20 fF a phase: 150 um out and 50 um inside the ring), and each
tail is seven units of ictl instead of eight (Nx=7, rppd w=7u), with the loads scaled to match (rppd w=1.75u,
pmos 10.5u) so the replica, unchanged at 2/7 of a stage, still sets the swing. At typical the ring bench then gave
2.0 GHz in band 4 at vint 0.59 V, 1.29 to 3.79 GHz over the bands and 12.6% least overlap. The band capacitors
are unchanged.

**Runs.** No run is recorded for the figures above: they came from the ring bench at the typical corner
(`signoff sim signoff/opphase.toml ring --corner typ`, transistor schematic), run while the blocks of commit
af3efeb (2026-12-19 01:25 UTC, the first transistor blocks, which hold the fix) were written, and neither run
folder nor log was kept. The first recorded figures of the fixed ring are those of the whole run of commit
3843c37 (`signoff run signoff/opphase.toml`, 2026-12-19 16:36 UTC, transistor schematic; the README's results
table of that run): 1.2991 to 3.7755 GHz and 12.52% least overlap at typical, on the same ring netlist (from
af3efeb to 3843c37 only the ring's header changed) and a ring bench changed since by commits 2d03e78 (rshunt),
869e4ae, 61279d2 (the start) and 062078a.
