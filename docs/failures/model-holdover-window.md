# The model's holdover figure counted the detection transient of vprop

**Seen.** The first whole run of the bench's command read holdover_pct = 2.022 (model, typical development
parameters, 2026-12-19), four times the stretch row's 0.5%, while the ring held 1.9935 GHz, 0.33% from its locked
2.0000 GHz, from 0.5 us after the reference's last edge to the end of the 20 us.

**Cause.** The figure was the largest offset of any 100 ns mean of the ring's frequency over the 20 us after the
last edge. In the three reference periods before the logic flags the loss, dn stays high (fb edges alone): the
proportional pump pulls vprop 125 mV down and the ring 2.2% slow for about 30 ns; the first 100 ns means held
that dip. Once hold is set, vprop returns to vcm through rp (rp x cp, 19 ns) and the dip is gone; what stays is
vint's 6.4 mV step from the integral pump over the same 30 ns (0.33%).

**Fix.** The drift is now taken from 200 ns after hold rises (the proportional node settled, the 100 ns mean
past it) to 20 us after the last edge, against the locked frequency before the loss: the step that the
detection time left on vint stays in the figure (0.329% for the same run), and the bench prints the time from
the last edge to the hold (hold_after_ns).
