# Logic unit bench: a reset given as the variable's initial value never reached the logic

**Seen.** The first run of the logic's unit bench (a first form of the behavioural ring around opphase_ctrl in
Icarus, 2026-12-19, RTL) printed nothing for over ten minutes of one core and was stopped: not one clk edge had
come.

**Cause.** The bench declared `logic rst_n = 1'b0`. A variable's initial value is set before time 0 without an
event, so `negedge rst_n` never fired and no flop of the logic was reset; `bias_en` stayed X, the behavioural
ring (which runs only while `bias_en` is high) never started, and with no clk nothing else could happen. On
silicon the reset is a level that the flops see at once; in the bench it has to be an edge.

**Fix.** The benches leave `rst_n` unknown at power-up and drive it to 0 from an initial block (the reset bench
at 1 ns), so that the reset is an event from X to 0, as at a real power-up. The reset bench checks the outputs
from 5 ns after that edge, so a reset that does not take shows as unknown outputs, not as a hang. The unit
bench then ran (16 us simulated in 13 s).
