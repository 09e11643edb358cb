# mpd_sampler: the track-side clock transistors above 1.4 V collector-emitter

**Seen.** The sampler bench, given a figure for each HBT's largest v(c) - v(e) over the ten samplers (its run 3,
from 2 ns on), read for the cell of the first loop with its vbcs tails on npn13G2v (2026-12-19, transistor
schematic): XQcm1/XQcm2 at 1.70 V at typical, 1.48 V at slow and 1.84 V at fast; every other npn13G2 of
the cell at or below 1.13 V.

**Cause.** XQcm1 and XQcm2 split the regeneration tail into the latch nodes while the master tracks: their
collectors are the latch nodes, within 0.1 to 0.5 V of vdd25, and their emitters sit one Vbe below ref2cml's
clock, which stands 0.8 V below vdd25 so that XQcm3 and the slave's clock pair, whose collectors are one Vbe
below the latch nodes, stay out of saturation. No clock level serves both.

**Fix (blocks/mpd_sampler.sp).** XQcm1/XQcm2 reach mp/mn through npn13G2 cascodes (Nx=1, bases on vdd25):
their collectors stand one Vbe below vdd25. The track current still goes into the latch nodes equally, so each
load carries the same current with the clock high or low, and the data pair, the ring's only load, is as it
was.

**After.** The sampler bench (2026-12-19, transistor schematic): XQcm1/XQcm2 at 1.14, 1.02, 1.23 V at typical, slow and fast, the cascodes at 0.81, 0.72, 0.86 V, every npn13G2 at or below 1.23 V; sample_point_ps -38.6, -23.8, -40.3, aperture_ps 2, 2, 2, load_step_pct -0.092, -0.082, -0.079 (typical, slow, fast).

