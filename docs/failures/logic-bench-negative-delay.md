# Logic unit bench: a case that asked to end before its capture had ended never ended

**Seen.** The first run of the unit bench's capture case (behavioural ring fixed 12 MHz above 2.0 GHz, a capture
with D = 8, `+end_us=2`, 2026-12-19, RTL) ran for 15 minutes of one core without ending and was stopped; the
same case with `+end_us=3` had ended in a few seconds with the right figures.

**Cause.** The capture takes until about 2.3 us, and the bench then waited `#(end_us * 1000 - $realtime)`: a
negative delay, which Verilog turns into a huge unsigned one, so the simulation never reached its end.

**Fix.** Every wait of the bench to an absolute time is taken only when that time is still ahead, and the tests
give every Icarus run a time-out (120 s for a sequence case, 60 s for the decoder, 120 s in the reset bench), so
that a bench that hangs fails instead of holding a core. The capture cases then passed with `+end_us=2`.
