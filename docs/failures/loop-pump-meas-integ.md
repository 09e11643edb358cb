# Loop pump deck: a cycle's charge read by meas integ moved by 0.03 to 0.17 fC with the time grid

**Seen.** `benches/loop_pump.sp` took each cycle's charge of cp_int with `meas tran ... integ i(vmi)` over the
cycle's window. Two runs of the same circuit at typical whose fb edges fell 2 ns apart on the time axis (div5
released one c500 period later; every part of the circuit in the same relation to fb) read the zero-error cycle at
0.256 and 0.259 fC, the +50 ps cycle at 1.211 and 1.376 fC and the -50 ps cycle at -0.825 and -0.793 fC; a third
run, its fb 0.5 ns apart, read 0.170, 1.301 and -0.818 fC. The static error from them: -11.9, -12.5 and -8.8 ps
(2026-12-21, schematic, vint 0.6296 V, pc 9; the deck of commit dad6123, a commit of the pre-stage's branch that is
not in the project's main yet, run in the bench loop_pre and, for the others, copies of its run deck). A largest step of 5 ps and of 2 ps, at the first run's place, read
-11.75 and -11.49 ps.

**Cause.** Between its pulses the meter's current rings from time point to time point (trap: +-2.8 uA every 10 ps in
cp_int's meter at typical, a current through the loop filter's capacitor), and its mean over any two points is
about zero. A window whose ends fall between points takes an interpolated share of one point's current at each
end: tens of aC a window, as much as 8 ps of the static error's 20 aC a ps. The waveform itself was the same to a
few aC: the trapezoid over its own points (written out with wrdata and summed, or ngspice's integ()) read 0.2249,
0.2179 and 1.2301, 1.2306 fC at the two places.

**Fix.** The deck takes each charge and mean from the running integrals (integ over every time point, smooth where
the current rings), their difference at the window's ends: the first run then reads 0.2250, 1.2302 and -0.7601 fC
and -11.50 ps, where the 2 ps run had read -11.49 ps. The pump bench's pulse charges (`benches/pump.sp`) are
taken with meas integ in the same way.
