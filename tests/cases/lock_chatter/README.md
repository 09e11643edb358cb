# lock_chatter: a synthetic lock flag that chatters

Generated, not simulated: `python3 tests/cases/lock_chatter/generate.py` writes `waves.txt` (its docstring says
how: the lock flag rises at 9.075 us, falls at 11.375 us, rises again at 11.875 us and falls with lor at
16.025 us, the reference's stop, as the model's cold start showed before the lock detector's hysteresis; the
reset is released at 0.1 us). `tests/test_model_figures.py` checks that the generator gives the file byte for
byte, and that `lock_time` reads the lock that stays, 11.775 us after the release (11.875 - 0.1, worked from the
edges above), not the first rise.
