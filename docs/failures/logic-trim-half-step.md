# Logic: a trim tap 2 to 2.5% below 2.0 GHz read as a tap near it

**Seen.** The specification has the trim read the gain at two taps both within 2% of 2.0 GHz; the logic left
that to the tap step (25.5 MHz at the nominal gain, 1.3%). In the unit bench (tests/logic/tb_ring.sv, Icarus,
RTL, 2026-12-21) a ring of 2.2 times the nominal gain, whose taps 6 and 7 sat at 1955.8 and 2011.9 MHz (2.21%
below and 0.60% above), was trimmed from a reading of -40 tenths at tap 6 where the ring's -44.2 MHz is -283: a
gain of 116 in place of about 359, and pc 13 in place of about 1, without any sign of trouble.

**Cause.** The unwrap takes each step between two codes modulo 10 into -4..+5. A ring within 2% moves its code by
under 4 tenths a reference cycle, so every step is -4..+4 and the reading is exact; 2 to 2.5% below, steps of -5
come among the -4s and each is read as +5, so that a true s tenths a cycle (-5 < s < -4) reads -40 - 9 s a cycle
over 64 cycles: small, of either sign, and within 300 tenths of the half-period count, which trusts it.

**Fix.** (logic/opphase_ctrl.sv; "The logic: opphase_ctrl", The sequence, step 3.) The logic checks the pair:
each reading within 4 x 64 = 256 tenths (40 MHz), and no step of +5 tenths in either reading's window (a ring
within 2% never makes one). A pair that fails goes to cal_fail with CAL[14]. In the unit bench the ring above
failed with CAL[14], and so did one whose upper tap sat 2.17% above (43.5 MHz, read 277 tenths).
