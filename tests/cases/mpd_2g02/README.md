# mpd_2g02: a synthetic run folder of the mpd bench

Generated, not simulated: `python3 tests/cases/mpd_2g02/generate.py` writes `mpd_codes.txt` and `mpd_p0.txt`
into this folder (its header says how: a ring at exactly 2.02 GHz, ten ideal samplers at 33 reference edges 10 ns
apart from 30.0123 ns, p0 and p5 as triangles written at their corners). `tests/test_mpd.py` checks that the
generator gives these two files byte for byte, and that `benches/mpd_post.py` reads them as 2020.0 MHz both
ways (two tenths a cycle: the reading is exact), with no bubble.
