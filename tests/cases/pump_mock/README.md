# pump_mock: a stand-in DUT for the pump bench's control

`dut.sp` replaces what lies between the `DUT` and `measures` banners of benches/pump.sp (the pfd, the bias block,
both pumps, the loop filter, their meters and loads) with behavioural sources: a pfd whose up and dn are linear in
ref and fb (up is ref less fb while ref leads, dn fb less ref while fb leads, so that a pulse's charge is its current
times fb's delay exactly) and an overlap signal while both are high; cp_int and cp_prop as currents into the deck's
meters, each up and dn current a known function of the run's vint0 or of the code's bits (bit weights 1.05, 1.94,
4.08 and 7.92 units, so that a swapped or dropped bit shows), gated off by hold, with known held currents into
vint and vprop; the supplies' currents through the deck's meters; and the steering switches' gates of cp_prop as
delayed copies of up and dn (matched lossless lines). Written by hand for tests/test_pump_deck.py, which runs the
deck's whole control on it (eight transients in well under a second each): a check of the deck's timeline, charges,
arithmetic and picks, not of the pumps. Its `.param m_*` line values are the defaults; the test sets some again.
