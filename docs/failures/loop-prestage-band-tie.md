# Loop bench pre-stage: a rounded count chose the band that the logic less probably takes

**Seen.** The first form of the pre-stage's band search (`benches/loop_ring.sp` and `model/calibration.py` of the
same tree, before the odds) took each band's count as the nearer whole number of its mean, 64 x f / 1 GHz, and
applied the logic's rule to those. At the fast corner (a development run of the ring deck's first form alone,
`signoff sim` at fast, 2026-12-21, schematic; that form is not in the project) band 7 read 1.9291 GHz at the search tap (a mean count of 123.46) and band 6 2.08275 GHz (133.30): the
rounded counts 123 and 133 are 5 and 5 from 128, a tie, which the logic gives to the faster band, so the deck went
on in band 6. The means are 4.54 and 5.30 from 128: band 7 is the nearer.

**Cause.** The logic's count is not the mean: its window starts at the first clk edge after a reference edge, so a
count is the floor or the ceiling of the mean (and, with clk's 40% duty, one more either side when the window holds a
half period of clk), as the window's phase falls. Band 7 reads 123 or 124 (0.54, 0.46) and band 6 133 or 134 (0.70,
0.30): the logic takes band 6 only at 123 and 133, with odds 0.378, and band 7 with 0.622. Rounding each count
first picked the less probable choice.

**Fix.** `model/calibration.py` gives each count's odds (count_odds: the clk edges in the window for a start phase
spread over a clk period, both edges of a 40% clk) and each reading's (reading_odds: the floor and the ceiling of
its exact value), carries them through the logic's decisions (odds: every path of the band search and of the
trim's walk) and the bench takes the most probable band and, in it, the most probable pc, printing their odds
(`pre_band_odds`, `pre_pc_odds`). The deck's search now ends at the first band at or above 2.0 GHz (where every
count the logic can read is 128 or more), and it goes on in the faster band only while its distance from 128
exceeds the slower's by under half a count (whole counts give a tie to the faster); the script refuses the deck's
band when its odds are under 0.25.
