# Logic unit bench: a preset written right after the reset's release was lost

**Seen.** In the unit bench's preset case (behavioural ring, a first form of the bench, 2026-12-19, RTL)
the bench wrote CTRL = 0x0841 (preset, band 4, pc 8) on the first clk rising edge after `rst_n` rose; at 4 us
`force` and `hold` were still high and the logic ran the whole calibration sequence instead.

**Cause.** The logic releases its reset through a two-flop synchroniser on clk: the other flops leave reset
after the second rising edge and take their first data at the third. A write presented before that edge is not
seen. This is the logic's design (asynchronous assert, synchronous release), not a fault, but a bench or a host
that writes at once after the release loses the write.

**Fix.** The unit bench waits three rising edges after the release before it writes; the logic page says from
which edge writes are taken; and for a run that must start in preset (the transistor loop run), the parameter
`CTRL_RESET` with bit 0 set makes the preset the reset state itself, so that force never touches vint. With the
wait, the preset case locked 0.93 us after the release (band 4, pc 8, force and hold low from the write).
