* loop_behavioural: the loop's phase-domain response with behavioural blocks (design aid, not the IP)
* The pumps, the V-to-Is, the ring and the divider are ideal controlled sources here: this deck sets the loop's
* numbers (benches/loop_values.inc, printed by model/loop_design.py from the ring's measured gains) and checks
* them in ngspice, with the ripple pole included. The transistor loop is benches/loop.sp.
* Run: ngspice -b benches/loop_behavioural.sp (from the project's root; no kit models needed).
*---- models
* none: ideal elements only
*---- parameters
.include loop_values.inc
.param tref=10n pi2={2*3.14159265358979}
*---- stimulus
* reference phase in radians: AC 1 for the transfer, and a 50 ps step at 1 us for the transient
Vref phref 0 dc 0 ac 1 pwl(0 0 1u 0 1.0001u {pi2*50p/tref})
*---- DUT
* tri-state PFD and pumps: average current I*(phase error)/(2 pi) into each path
Gint 0 vint cur={iint/pi2*(v(phref)-v(phfb))}
Gprop 0 vprop cur={iprop/pi2*(v(phref)-v(phfb))}
* loop filter: C_int on vint; R parallel C_p from vprop to vcm (vcm at 0 V here)
Cint vint 0 {cint}
Rp vprop 0 {rp}
Cp vprop 0 {cp}
* V-to-Is and ring: frequency change K_int*vint + K_prop*vprop (Hz); output phase is its integral times 2 pi
Gvco 0 phout cur={pi2*(kint*v(vint)+kprop*v(vprop))}
Cvco phout 0 1
* divide by N
Ediv phfb 0 phout 0 {1/nfb}
*---- loads
* the divider's input is ideal: no load
*---- measures
.control
set num_threads=1
ac dec 200 10k 100Meg
let h = db(v(phfb))
meas ac peak_db max h
meas ac bw_hz when h=-3 fall=last
let bw_mhz = bw_hz/1e6
let peaking_db = peak_db
print bw_mhz peaking_db
tran 1n 3u
* phase error in ps at the PFD: radians / (2 pi) * 10 ns
let err_ps = (v(phref)-v(phfb))*1591.549431
meas tran step_peak_ps max err_ps from=1u to=3u
meas tran err_after_200ns_ps find err_ps at=1.2u
print step_peak_ps err_after_200ns_ps
.endc
.end
