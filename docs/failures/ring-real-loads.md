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
pmos 10.5u) so the replica, unchanged at 2/7 of a stage, still sets the swing. At typical the ring bench then gives
2.0 GHz in band 4 at vint 0.59 V, 1.29 to 3.79 GHz over the bands and 12.6% least overlap. The band capacitors
are unchanged.
