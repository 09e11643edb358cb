# The loop model's logic wrapper: d_cosim's vector width and bit order

**Seen.** The first wrapper of opphase_ctrl for d_cosim (Icarus) had an output vector of 68 bits (the logic's
outputs with reg_rdata, and a register host's word and count). Every run of the model with it stalled at
t = 0: ngspice printed its initial transient solution and never stepped (typical parameters, 2026-12-19). A
wrapper of 52 bits ran, but the cold start then showed the ring stopped (bias_en read low), band 0 and every
flag low while tap 7 and pc 8 were right.

**Cause.** Two properties of d_cosim with Icarus in ngspice 45, both found by runs of small modules:
- a vector of more than 32 output bits stalls the run (a module passing its inputs through and tying the rest:
  32 bits ran, 33, 40, 48 and 52 hung; one with 64 bits that changed only with reset ran, 65 hung), and
- the deck's bit list maps onto a vector from its highest bit down: the first node in `[...]` is bit N-1. The
  52-bit run had every field shifted by the list's reversal; tap and pc happened to sit where their bits
  landed on equal values.

**Fix.** The wrapper (model/ctrl_wrap.sv) has a 13-bit input and a 32-bit output vector: the ten enables leave as
two bits (all on, any on) and reg_rdata only through the register host, a byte at a time with a 4-bit count.
model/loopmodel.py lists both vectors from the highest bit down. The cold start then ran the logic's whole
sequence (band search 7 to 4, trim at taps 7, 6, 5, lock 8.41 us after reset release; model, typical
development parameters, 2026-12-19).

Icarus inside d_cosim also wrote no file ($fopen made an empty one, $fdisplay and $display gave nothing), so what
the host reads leaves the model as outputs, not as a log.
