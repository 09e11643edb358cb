# Ring bench: an operating point failed at the fast corner

**Seen.** At the fast corner the run of band 6 at vint 0.633 V (the band of 2.0 GHz there) found no operating
point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with
"The temperature limiting function received NaN" from the npn13G2 models and a singular matrix at a ring tail's
emitter. The runs at the other points of the same corner converged. The deck wrote the point as "fail" and
signoff measured none of the three band rows.

**Cause.** The Newton iterations of the whole circuit (the ring and about 230 npn13G2 of its loads, each with its
self-heating node) passed through a state where a device's power was not a number; gmin stepping could not leave
it.

**Fix.** `.option rshunt=1e12` in the bench: 1 TOhm from every node to ground, 2.6 pA at vdd25, far below any
current of the circuit. The same operating point then converged by true gmin stepping in 12 s. The whole run of
commit e2e28c8 still had the bench without it and left the fast corner's band rows unmeasured; with it,
`signoff sim signoff/opphase.toml ring --corner fast` (2026-12-19) measured all eight bands: fmin 1.579 GHz,
fmax 4.599 GHz, least overlap 11.06%.
