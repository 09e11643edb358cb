* refbuf_noise: the reference buffer's device noise at its switching point, and its edge's slews, for the edge
* jitter of the reference that the pfd sees
*
* Circuit: refbuf as its bench has it: the source behind 50 Ohm with 200 ps edges and 100 fF of pad and wire,
* the output on its three users (the pfd's ref input, fb held low; ref2cml's input inverter; the logic's input,
* 5 fF) and 30 fF of wire: about 55 fF.
* Method.
*   1. Transient (3 ns, 1 ps steps at most): one rising edge of the source at 1 ns; the slews at each node's
*      vdd/2 crossing in ref's rising edge: r1 falls, r2 rises, r3 falls, ref rises (V/s, magnitudes), printed
*      as refbuf_slew_v_per_s (ref) and slew_r1_v_per_s, slew_r2_v_per_s, slew_r3_v_per_s.
*   2. The switching point: dc sweeps of the source (1 mV steps over 0 to vdd, then 2 uV and 4 nV steps around
*      each crossing found) for the input at which ref crosses vdd/2 rising; the source's dc is set there and
*      the operating point printed (vin_mid_v, ref_mid_v; the other nodes sit near vdd/2 too).
*   3. .noise at that point, input the source (ac 1), 1 kHz to 100 GHz (well past the chain's bandwidth),
*      20 points a decade, of v(ref) (refbuf_noise.txt) and of each inner node, v(xdut.r1), v(xdut.r2),
*      v(xdut.r3) (refbuf_r1_noise.txt ...), every noise vector of the plot, with the node's slew as the column
*      slew_v_per_s.
* The edge's timing jitter (model/noise_sources.py): each stage's own devices' output noise at its own node,
*   integrated, over that node's slew, the stages added in power. At the switching point the four stages are at
*   their highest gain together: ref's noise there carries every upstream device through the whole chain's DC
*   gain (a figure of volts), which an edge that crosses in tens of ps does not see; a stage's own noise at its
*   own node sees only its own gain. An estimate from .noise at the switching point.
* Figures (this deck at commits a2c5187 and 567e370, the same figures, each as a bench of a copy of the
*   configuration, `signoff sim ... --corner typ`, 2026-12-21, schematic; model/noise_sources.py on its files):
*   refbuf_slew_v_per_s 4.127e10 (ref; at a2c5187 the deck also timed its 40 to 60% crossings: 4.10e10), r1
*   1.792e10, r2 3.053e10, r3 2.952e10 V/s; the input at 0.597526 V puts ref at 0.5965 V (the chain's DC gain
*   there is 8.7e4, the last sweep's steps 4 nV). Each stage's own noise at its node, 1 kHz to 100 GHz: 2.04,
*   1.37, 0.98, 0.79 mV rms, over the slews 114, 45, 33, 19 fs; the edge's jitter 128 fs rms (stage 1's pmos XM1p
*   the largest, its flicker most of it). The source's 50 Ohm at r1 would add 12 fs. ref's whole output noise
*   integrates to 8.1 V rms (the first stage's noise through the DC gain), which over ref's slew would read 196
*   ps: not an edge's jitter. Time: 8.6 and 10.3 s of CPU (user time of the signoff command).
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (refbuf, pfd)
*---- parameters
.param tedge=200p
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* 100 MHz reference, 0 to vdd, 200 ps edges, behind 50 Ohm, with 100 fF of pad and wire; its dc value is the
* operating point's (set by the deck), ac 1 the noise analyses' input
Vref src 0 dc 0 ac 1 pulse(0 {vdd} 1n {tedge} {tedge} {5n-tedge} 10n)
Rs src ref_in 50
Cpad ref_in 0 100f
*---- DUT
Xdut ref_in ref vdd12 0 refbuf
*---- loads
* the pfd's ref input (the real block; fb held low, its outputs open)
Xpfd ref fbl up upb dn dnb vdd12 0 pfd
Vfb fbl 0 0
* ref2cml's input: about one inverter, 1u NMOS / 2u PMOS
XMln lo ref 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp lo ref vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the logic's ref input (an sg13g2 standard-cell input, about 5 fF) and 30 fF of wire
Clog ref 0 5f
Cwire ref 0 30f
*---- measures
.control
* ---- 1. the slews of ref's rising edge
tran 1p 3n 0 1p
let v50 = 0.5*v(vdd12)[0]
let d_ref = deriv(v(ref))
let d_r1 = deriv(v(xdut.r1))
let d_r2 = deriv(v(xdut.r2))
let d_r3 = deriv(v(xdut.r3))
meas tran s_ref find d_ref when v(ref)=$&v50 rise=1
meas tran s_r1 find d_r1 when v(xdut.r1)=$&v50 fall=1
meas tran s_r2 find d_r2 when v(xdut.r2)=$&v50 rise=1
meas tran s_r3 find d_r3 when v(xdut.r3)=$&v50 fall=1
let refbuf_slew_v_per_s = abs(s_ref)
let slew_r1_v_per_s = abs(s_r1)
let slew_r2_v_per_s = abs(s_r2)
let slew_r3_v_per_s = abs(s_r3)
print refbuf_slew_v_per_s slew_r1_v_per_s slew_r2_v_per_s slew_r3_v_per_s
set sl_ref = "$&refbuf_slew_v_per_s"
set sl_r1 = "$&slew_r1_v_per_s"
set sl_r2 = "$&slew_r2_v_per_s"
set sl_r3 = "$&slew_r3_v_per_s"
* ---- 2. the input at which ref crosses vdd/2 rising
dc vref 0 1.2 1m
let v50 = 0.5*v(vdd12)[0]
meas dc vth1 when v(ref)=$&v50 rise=1
let lo = vth1 - 2m
let hi = vth1 + 2m
dc vref $&lo $&hi 2u
let v50 = 0.5*v(vdd12)[0]
meas dc vth2 when v(ref)=$&v50 rise=1
let lo = vth2 - 4u
let hi = vth2 + 4u
dc vref $&lo $&hi 4n
let v50 = 0.5*v(vdd12)[0]
meas dc vth3 when v(ref)=$&v50 rise=1
alter vref dc = vth3
op
let vin_mid_v = v(ref_in)
let ref_mid_v = v(ref)
print vin_mid_v ref_mid_v v(xdut.r1) v(xdut.r2) v(xdut.r3)
* ---- 3. noise at the switching point: ref and each inner node, each with its slew as a column
set wr_singlescale
set wr_vecnames
noise v(ref) vref dec 20 1k 100g 1
setplot previous
let slew_v_per_s = frequency*0 + $sl_ref
wrdata refbuf_noise.txt all
noise v(xdut.r1) vref dec 20 1k 100g 1
setplot previous
let slew_v_per_s = frequency*0 + $sl_r1
wrdata refbuf_r1_noise.txt all
noise v(xdut.r2) vref dec 20 1k 100g 1
setplot previous
let slew_v_per_s = frequency*0 + $sl_r2
wrdata refbuf_r2_noise.txt all
noise v(xdut.r3) vref dec 20 1k 100g 1
setplot previous
let slew_v_per_s = frequency*0 + $sl_r3
wrdata refbuf_r3_noise.txt all
.endc
.end
