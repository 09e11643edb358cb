* mpd: the multiphase phase detector's frequency reading over 32 reference cycles, the ring held 1% off 2.0 GHz
* (2.02 GHz), against the edge-timed frequency of p0 over the same window
*
* The MPD as the top (opphase) wires it, on transistors: bias, refbuf (the reference from an ideal pulse 0..vdd
* behind 50 Ohm with 200 ps edges), ref2cml, the ring with v2i_int and v2i_prop, and ten mpd_samplers (sampler k
* takes pk, p(k+5)), each q on a logic input. The loop is open: vint is a bench source, vprop sits on vcm
* (v2i_prop at its zero), and the pumps' bias sinks end in sources at their users' diode voltage.
* The ring's other loads, so that every phase sees what it drives in the top:
*   - the first cml_div2 on p0/p5 and the four dummy cml_div2 on the other pairs, the blocks themselves (the
*     first divider's next stage is left off, as the dummies' is in the top);
*   - for each cml_buf, its input stage (buf_in below): the cml_buf's two input followers and their sinks as
*     in the block, each follower loaded by the three clock-pair bases it drives there (master 1 unit, slave
*     3 units, output gate 6 units), lumped as one npn13G2 Nx=3 pair on a 10-unit tail, collectors on vdd25,
*     plus the block's 3 fF of wire. The ring sees only the followers' bases, so the rest of the buffer (the
*     enable, the retiming latches and the output gate, 36 of its 45 devices) is left out: it is no load on
*     the ring; with the whole buffers a 14 ns run took 57 s against 36 s at typical, which would bring
*     the bench to the 30 minutes that a bench run may take. The stand-in is a little lighter: at typical,
*     band 4, vint 0.563 V, the ring ran at 2019.6 MHz with it and 2003.2 MHz with the ten whole cml_buf
*     (enabled, 80 fF a side on each output), a 0.8% difference that the search's vint takes up.
* Start: no operating point. The supplies ramp from 0 in 1 ns and every run starts with uic (the circuit's
*   power-up; the operating point of ten samplers and the ring did not converge, gmin and source stepping
*   included); an .ic of 0.2 V on p5 starts the ring in its first periods, and vcm starts at its level.
* Search (.control), short runs (26 ns) of the same circuit (so a mismatch sample keeps its mismatch): the
* ring's frequency from p0 - p5's rising crossings after 14 ns, over the whole ring periods within one reference
* period (8 periods first, for their number). The window holds a whole reference period so that the reading
* does not depend on the clock's state: with a master whose data pair sat on the clock-switched tail the
* samplers loaded the ring more while their clock was low, the ring ran about 1.1% slower in that half, and an
* 8-period window read up to 7 MHz off. The present mpd_sampler keeps its load the same in both halves (with
* the reference held low and held high the ring in this circuit runs within 0.01% at every corner, the
* sampler's header), so the whole-period window now costs nothing and is kept. The ring is still settling at
* 14 to 24 ns: the final run's window read 4.6 MHz (typical) and 5.0 MHz (slow) below the search's last run
* with that earlier sampler and 5.1 MHz (typical) with the present one, so the reading is taken at a 0.75%
* offset rather than 1%. The post script takes it only with the edge-timed frequency within 10 MHz of a 1%
* offset from 2.0 GHz.
*   Band: from the parameter band, the ring runs at vint 0.30 V; if it is above 2.02 GHz there, the band moves
*   up one (a higher band code is slower); else it runs at 0.90 V, and if it is below 2.02 GHz there, the band
*   moves down one; at most three moves, one way. A ring that can't hold 2.02 GHz in vint 0.30 .. 0.90 V in
*   the bands tried ends the deck with search_reached = 0 and exit 1, and no reading.
*   vint: secant steps from the two ends, kept inside 0.30 .. 0.90 V, until within 1 MHz of 2.02 GHz, at most
*   five. The deck prints search_band, search_vint_v, search_ring_ghz, search_runs and search_reached.
* Final run: reference edge k at tdr + k*tref; edges 0 and 1 are settling, then 32 cycles. The ten q are taken
* 5 ns after each of the 33 source edges 2 .. 34 (q holds the sample of its edge for the cycle): mpd_codes.txt;
* p0 and p5 over the same window: mpd_p0.txt. benches/mpd_post.py decodes the codes with model/mpd.py and
* prints freq_err_mhz, mpd_freq_mhz, edge_freq_mhz and bubbles. The deck prints the supplies' power over the
* window (p25_mw, p12_mw: this bench's circuit, not the IP's).
* Time step: at most 10 ps, 50 steps a period of the ring at 2.0 GHz. KLU solves the matrix (transient only).
*---- models
* supplied by signoff: the kit's models at the corner and the cells
*---- parameters
* the first band to try (the search moves it): the ring's header puts 2.0 GHz in band 4 at vint 0.59 V at
* typical with the top's loads
.csparam band=4
.csparam ftarget=2.02e9
.csparam vddc={vdd}
* reference: 10 ns period, 200 ps edges, first rising edge at 2 ns
.param tref=10n tr=200p tdr=2n
*---- stimulus
* supplies ramp up in 1 ns (the power-up every run starts with)
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* the reference: an ideal pulse behind 50 Ohm
Vref refsrc 0 pulse(0 {vdd} {tdr} {tr} {tr} {tref/2-tr} {tref})
Rref refsrc ref_in 50
* the integral node, held by the bench (the search moves it)
Vvint vint 0 0.6
* preset logic levels: bias on, ladder off, band (set by the search)
Ven en 0 pwl(0 0 1n {vdd})
Vforce force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
* initial conditions for the uic runs: the ring's kick, and vcm at its level (node 1 is the plate inside the
* kit's cap_cmim; from 0 V its 10 pF would take 60 ns to settle)
.ic v(p5)=0.2 v(vcm)={vdd/2} v(xbias.xcc.1)={vdd/2}
*---- DUT
Xbias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xrefbuf ref_in ref vdd12 0 refbuf
Xv2ii vint ictl vdd25 vdd12 0 v2i_int
Xv2ip vcm vcm ictl ib_v2i vdd25 0 v2i_prop
Xring ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 0 ring
* the feedback divider's first stage on p0/p5 and its dummies on the other pairs: the phases' divider load
Xd1 p0 p5 d1p d1n vbcs vdd25 0 cml_div2
Xdd1 p1 p6 dd1p dd1n vbcs vdd25 0 cml_div2
Xdd2 p2 p7 dd2p dd2n vbcs vdd25 0 cml_div2
Xdd3 p3 p8 dd3p dd3n vbcs vdd25 0 cml_div2
Xdd4 p4 p9 dd4p dd4n vbcs vdd25 0 cml_div2
* the multiphase phase detector
Xr2c ref ckp ckn vbcs vdd25 vdd12 0 ref2cml
Xs0 p0 p5 ckp ckn q0 vbcs vdd25 vdd12 0 mpd_sampler
Xs1 p1 p6 ckp ckn q1 vbcs vdd25 vdd12 0 mpd_sampler
Xs2 p2 p7 ckp ckn q2 vbcs vdd25 vdd12 0 mpd_sampler
Xs3 p3 p8 ckp ckn q3 vbcs vdd25 vdd12 0 mpd_sampler
Xs4 p4 p9 ckp ckn q4 vbcs vdd25 vdd12 0 mpd_sampler
Xs5 p5 p0 ckp ckn q5 vbcs vdd25 vdd12 0 mpd_sampler
Xs6 p6 p1 ckp ckn q6 vbcs vdd25 vdd12 0 mpd_sampler
Xs7 p7 p2 ckp ckn q7 vbcs vdd25 vdd12 0 mpd_sampler
Xs8 p8 p3 ckp ckn q8 vbcs vdd25 vdd12 0 mpd_sampler
Xs9 p9 p4 ckp ckn q9 vbcs vdd25 vdd12 0 mpd_sampler
*---- loads
* the input stage of a cml_buf (see the header): followers and sinks as in the block, their load lumped
.subckt buf_in inp inn vbcs vdd25 vss
XQi1  vdd25 inp aip vss npn13G2 Nx=1
XQi2  vdd25 inn ain vss npn13G2 Nx=1
XQsi1 aip vbcs esi1 vss npn13G2 Nx=1
XRsi1 esi1 vss vss rppd w=1u l=7.42u
XQsi2 ain vbcs esi2 vss npn13G2 Nx=1
XRsi2 esi2 vss vss rppd w=1u l=7.42u
XQl1  vdd25 aip tl vss npn13G2 Nx=3
XQl2  vdd25 ain tl vss npn13G2 Nx=3
XQtl1 tl vbcs etl1 vss npn13G2 Nx=5
XRtl1 etl1 vss vss rppd w=5u l=7.42u
XQtl2 tl vbcs etl2 vss npn13G2 Nx=5
XRtl2 etl2 vss vss rppd w=5u l=7.42u
Cwa1 aip vss 3f
Cwa2 ain vss 3f
.ends buf_in
Xb0 p0 p5 vbcs vdd25 0 buf_in
Xb1 p1 p6 vbcs vdd25 0 buf_in
Xb2 p2 p7 vbcs vdd25 0 buf_in
Xb3 p3 p8 vbcs vdd25 0 buf_in
Xb4 p4 p9 vbcs vdd25 0 buf_in
Xb5 p5 p0 vbcs vdd25 0 buf_in
Xb6 p6 p1 vbcs vdd25 0 buf_in
Xb7 p7 p2 vbcs vdd25 0 buf_in
Xb8 p8 p3 vbcs vdd25 0 buf_in
Xb9 p9 p4 vbcs vdd25 0 buf_in
* the logic's inputs: q0..q9 and (at the pfd) ref, each a standard-cell-sized inverter input plus 10 fF of wire
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
Xlq0 q0 vdd12 0 logic_in
Xlq1 q1 vdd12 0 logic_in
Xlq2 q2 vdd12 0 logic_in
Xlq3 q3 vdd12 0 logic_in
Xlq4 q4 vdd12 0 logic_in
Xlq5 q5 vdd12 0 logic_in
Xlq6 q6 vdd12 0 logic_in
Xlq7 q7 vdd12 0 logic_in
Xlq8 q8 vdd12 0 logic_in
Xlq9 q9 vdd12 0 logic_in
Xlref ref vdd12 0 logic_in
* estimated wires between blocks, as in the top: ref to the pfd and ref2cml, vcm
Cwref ref 0 10f
Cwvcm vcm 0 10f
* the pumps' bias sinks, into sources at their lv pmos diodes' voltage (as the bias bench takes them)
Vsi ib_int 0 {vdd-0.5}
Vsp ib_prop 0 {vdd-0.5}
*---- measures
.option method=trap klu
.control
set num_threads=1
save v(vdd25) v(vdd12) v(p0) v(p5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) i(vd25) i(vd12)
* the search's state is kept in variables (set): a vector (let) belongs to the plot of the run it was made in
set vlo = 0.30
set vhi = 0.90
set ft = "$&ftarget"
set nruns = 0
* ---- the band: the ring at the ends of the vint range; a higher band code is slower
set bd = "$&band"
set reached = 0
set moves = 0
set way = 0
while $moves lt 4
  let bit0 = $bd - 2*floor($bd/2)
  let bit1 = floor($bd/2) - 2*floor($bd/4)
  let bit2 = floor($bd/4)
  let vb0v = bit0*vddc
  let vb1v = bit1*vddc
  let vb2v = bit2*vddc
  alter vb0 dc = $&vb0v
  alter vb1 dc = $&vb1v
  alter vb2 dc = $&vb2v
  alter vvint dc = $vlo
  tran 10p 26n 0 10p uic
  let dp = v(p0) - v(p5)
  meas tran ta when dp=0 rise=1 td=14n >> meas.log
  meas tran tb when dp=0 rise=9 td=14n >> meas.log
  let nper = floor(8/(tb - ta)*10n + 0.5)
  let nlast = nper + 1
  meas tran tb when dp=0 rise=$&nlast td=14n >> meas.log
  let fr = nper/(tb - ta)
  set flo = "$&fr"
  let n = $nruns + 1
  set nruns = "$&n"
  echo band $bd: $flo Hz at vint $vlo V
  if $flo gt $ft
    if $way lt 0 or $bd ge 7
      break
    end
    set way = 1
    let n = $bd + 1
    set bd = "$&n"
    let n = $moves + 1
    set moves = "$&n"
    continue
  end
  alter vvint dc = $vhi
  tran 10p 26n 0 10p uic
  let dp = v(p0) - v(p5)
  meas tran ta when dp=0 rise=1 td=14n >> meas.log
  meas tran tb when dp=0 rise=9 td=14n >> meas.log
  let nper = floor(8/(tb - ta)*10n + 0.5)
  let nlast = nper + 1
  meas tran tb when dp=0 rise=$&nlast td=14n >> meas.log
  let fr = nper/(tb - ta)
  set fhi = "$&fr"
  let n = $nruns + 1
  set nruns = "$&n"
  echo band $bd: $fhi Hz at vint $vhi V
  if $fhi lt $ft
    if $way gt 0 or $bd le 0
      break
    end
    set way = -1
    let n = $bd - 1
    set bd = "$&n"
    let n = $moves + 1
    set moves = "$&n"
    continue
  end
  set reached = 1
  break
end
if $reached eq 0
  let search_band = $bd
  let search_reached = 0
  print search_band search_reached
  echo the ring can not reach 2.02 GHz with vint in 0.30 .. 0.90 V in the bands tried
  quit 1
end
* ---- vint: secant steps from the two ends, inside the range
set va = $vlo
set fa = $flo
set vb = $vhi
set fb = $fhi
set k = 0
while $k lt 5
  let off = abs($fb - $ft)
  if off lt 1e6
    break
  end
  let vc = $vb + ($ft - $fb)*($vb - $va)/($fb - $fa)
  if vc lt $vlo
    let vc = $vlo
  end
  if vc gt $vhi
    let vc = $vhi
  end
  set va = $vb
  set fa = $fb
  set vb = "$&vc"
  alter vvint dc = $vb
  tran 10p 26n 0 10p uic
  let dp = v(p0) - v(p5)
  meas tran ta when dp=0 rise=1 td=14n >> meas.log
  meas tran tb when dp=0 rise=9 td=14n >> meas.log
  let nper = floor(8/(tb - ta)*10n + 0.5)
  let nlast = nper + 1
  meas tran tb when dp=0 rise=$&nlast td=14n >> meas.log
  let fr = nper/(tb - ta)
  set fb = "$&fr"
  echo vint $vb V: $fb Hz
  let n = $nruns + 1
  set nruns = "$&n"
  let n = $k + 1
  set k = "$&n"
end
let search_band = $bd
let search_vint_v = $vb
let search_ring_ghz = $fb/1e9
let search_runs = $nruns
let search_reached = $reached
print search_band search_vint_v search_ring_ghz search_runs search_reached
* ---- final run: samples 5 ns after the source edges 2 .. 34 (32 cycles)
alter vvint dc = $vb
tran 10p 348n 26n 10p uic
set tplot = $curplot
let pw25 = -v(vdd25)*i(vd25)
let pw12 = -v(vdd12)*i(vd12)
meas tran p25 avg pw25 from=27n to=347n >> meas.log
meas tran p12 avg pw12 from=27n to=347n >> meas.log
let p25_mw = p25*1e3
let p12_mw = p12*1e3
print p25_mw p12_mw
set wr_singlescale
set wr_vecnames
wrdata mpd_p0.txt v(p0) v(p5)
let ts = 27n + 10n*vector(33)
setplot new
let time = {$tplot}.ts
setscale time
let q0 = interpolate({$tplot}.v(q0))
let q1 = interpolate({$tplot}.v(q1))
let q2 = interpolate({$tplot}.v(q2))
let q3 = interpolate({$tplot}.v(q3))
let q4 = interpolate({$tplot}.v(q4))
let q5 = interpolate({$tplot}.v(q5))
let q6 = interpolate({$tplot}.v(q6))
let q7 = interpolate({$tplot}.v(q7))
let q8 = interpolate({$tplot}.v(q8))
let q9 = interpolate({$tplot}.v(q9))
wrdata mpd_codes.txt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
.endc
.end
