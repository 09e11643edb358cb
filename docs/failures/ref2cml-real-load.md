# ref2cml: a swing under 300 mV for the samplers it drives, and slower edges on npn13G2v tails

**Seen.** The ref2cml bench (ten mpd_samplers on ckp/ckn) read for the cell of the first loop with its vbcs
tails on npn13G2v (2026-12-19, transistor schematic): swing_mv 266 at typical, 217 at slow and 310 at fast;
edge_ps 153, 255 and 99 (the slowest 20-80% edge, ckn falling at the rising edge of ref). With npn13G2 in the
converter's tails the first loop's bench read a swing of 297 mV at typical and 259 mV at slow, and 99 ps at
slow for the edges.

**Cause.** The driver was sized for two units of clock base a side per sampler; each mpd_sampler puts three on
ckp and on ckn (XQcm1 + XQcm2 or XQcm3, and one of the slave's clock pair), 30 a side in all. The bias block's
unit current sagged under the load (vbcs), by more at the slow corner. The converter's tails, switched in their
emitter legs, are npn13G2v now (the architecture page puts every tail on vbcs on npn13G2v): ckp and ckn settle
their last 20% over nanoseconds after each edge (the low level of ckn moved by 50 to 70 mV over 4 ns at
typical), also with the cell's own HBTs run without self-heating and with the converter's collectors held at a
fixed level by cascodes (scratch runs), so it is not the converter's temperature or collector capacitance; the
edge figure takes its 80% point of the settled level and reads the tail.

**Fix (blocks/ref2cml.sp).** The driver runs 28 units (seven Nx=4 npn13G2v tails; npn13G2v is modelled for Nx
up to 4) on the same 0.124 kOhm loads: 0.35 V designed, a ratio of rppd; the shift resistor is 0.286 kOhm to
keep the clock's high level 0.8 V below vdd25. The converter's 6-unit tails are two Nx=3 devices each.

**After.** The ref2cml bench (2026-12-19, transistor schematic): swing_mv 343, 289, 380, edge_ps 123, 173, 95, high_below_vdd25_mv 787, 670, 870, skew_ps 18, 22, 17 (typical, slow, fast); the driver pair at or below 1.08 V, the converter's npn13G2v at or below 1.53 V.

**Open, then closed by the final bias block.** At slow the swing was still 289 mV with the first loop's bias
block, under 300 mV. With the final bias block (its unit current goes as 1/R(rppd), so a swing is a ratio of
rppd at every corner) and the bench measuring once the bias has settled (the edges at 62 to 72 ns; failure note
"mpd_sampler: the sampler bench measured before the bias had settled"), the ref2cml bench (2026-12-20,
transistor schematic) read swing_mv 345, 343 and 346, edge_ps 79, 102 and 63, skew_ps 5.7, 7.0 and 5.4
(typical, slow, fast), with the cell unchanged.
