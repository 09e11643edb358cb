# load_bench_mock: stand-ins of the load benches' circuits, for their measures' tests

`buf_dut.sp` replaces what lies between the `stimulus` and `measures` banners of benches/buf_load.sp (the bias
block, the stand-ins for the ring, cml_buf, buf_load and their loads), and `sampler_dut.sp` the same part of
benches/sampler_load.sp (with refbuf, ref2cml, mpd_sampler and sampler_load), with ideal elements only: ideal sines
behind 50 Ohm for the stand-ins, the sampler deck's own step bound, the decks' own meters, a linear capacitor
(with, in the buffer's, an optional resistor to ground) on each input of each "cell", in the sampler's a capacitor
switched to ground by an ideal switch while the clock is high (a clock of two ideal pulses), resistors from each
cell's vdd25 for the power figures, and DC sources on the inner nodes that the decks read for each HBT's collector-
emitter voltage. The capacitances are parameters (cbp, rbp, cbn, clp, rlp, cln; csp, csh, csn, clp, clh, cln) that
tests/test_load_benches.py sets. No script makes these files; the test computes the answers they should give in
closed form (a capacitor's charge over a half-cycle is C times the swing; a resistor's is its mean voltage times
the time over R) and runs each deck's whole control on them with ngspice (and openvaf for the sampler deck's step
bound): a check of the decks' measures and arithmetic, not of the cells.
