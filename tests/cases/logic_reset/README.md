# logic_reset: stand-ins for opphase_ctrl that the reset bench must fail

Written for these tests, not taken from the design: `broken.sv` does not compile (a missing semicolon), so the
reset bench (benches/reset/run.py) must fail and print no figure; `unreset.sv` has opphase_ctrl's ports, a `lol`
flop with no reset and `pc[3]` left undriven, so the bench must count 2 unknown output bits. Each file's first
line says the same. `tests/test_logic_unit.py` runs the bench on both.
