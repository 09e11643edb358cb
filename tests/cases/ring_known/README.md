# ring_known: tables of the ring bench with known figures

Written for these tests in the form that `benches/ring.sp` writes (`ring_table.txt`: band vint_v freq_ghz power_mw;
`ring_prop.txt`: band vint_v dvprop_v freq_ghz). Every band has its points at 0.30 and 0.90 V; band 4
(1.85 to 2.30 GHz, whose line through its ends crosses 2.0 GHz at 0.50 V, the deck's v2g) also has the band of
2.0 GHz's points at 0.45 and 0.55 V (1.99 and 2.07 GHz, 9.6 and 10.0 mW), and the proportional sweep is at
0.50 V: 2.03 GHz (the mean of those two) at vprop - vcm = 0 and 2.06 GHz at +0.1 V. The figures that
`benches/ring_post.py` must give, worked in closed form from these tables, are in `tests/test_tuning.py` (`test_post_gives_the_known_figures`):
fmin 1.24 GHz, fmax 4.125 GHz, least overlap 6.486% (bands 4 and 5), 2.0 GHz in band 4 at 0.4625 V with
800 MHz/V there, K_prop 300 MHz/V, 9.65 mW.
