# mpd_sampler: the held sample moves the next decision

**Seen.** In the sampler bench with data at 2.05 GHz (20.5 periods a reference cycle, so a sampler meets a rising
crossing at one edge and a falling one at the next), the falling data's decision point did not stay put: with
the previous sample low it lay 34 to 49 ps before the clock crossing, with the previous sample high more than
50.6 ps before it, a shift of 4 to 20 ps. Taken as a rising/falling difference it read 10 to 15 ps, of either sign
from one arrangement of offsets to the next.

**Cause.** While the master tracks, the slave holds the last sample, and its data pair's bases are the master's
outputs. The held state sets those transistors' collector-base voltages (one side near 0 V, the other 0.4 V
forward), so the two master outputs see different junction charge and the master's tracking delay depends on
what was sampled before.

**Fix (bench).** The sampler bench now gives every sampler the history it has in the MPD: the data runs 20.25
periods a reference cycle, so at the edge before each crossing the data stands a quarter period away and each
sampler arrives holding the value from before the crossing, as it does while the ring's phase moves on. With that
the rising and falling decision points agree within 0.1 ps at typical (about 54 ps before the clock crossing),
and the decision changes within one 2 ps step of the fine run. The bias is common to all ten samplers while the
phase moves one way, so the MPD's codes stay consistent (the mpd bench read no bubble at typical). Not fixed in
the cell: buffering the master from the slave (followers on mp/mn) would take the slave's clock pair into
saturation at ref2cml's present clock level.
