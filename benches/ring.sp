* ring: tuning curves of the ten-phase ring in its eight bands, loaded as in the top, with bias and both V-to-Is
*
* The circuit is the top's (opphase) around the ring: bias, v2i_int and v2i_prop summing into ictl, the ring,
* and every block the ring's phases drive, wired as in the top (see loads). vint and vprop - vcm come from
* bench sources (the integral and proportional nodes, capacitor nodes in the IP; vcm is the bias block's), the
* band bits b0 b1 b2 are preset logic levels. A point's frequency is that of p0 - p5, from the times of its
* rising zero crossings (edge timing) over the whole periods of its window after the settle (three or more).
* Runs (each from the operating point; a run changes the band bits or the levels at the start of each of its
* windows, with 50 ps edges):
*   runs 0 to 3: vint 0.30 V, bands 0..3 and 4..7, then vint 0.90 V, bands 0..3 and 4..7. The first window of
*     a run settles 4.5 ns from the operating point (the replica amplifier's loop and the HBTs' self-heating),
*     the next three 0.7 ns after a band switch (the swing is the replica's and does not move with the band
*     capacitors; a switched band is at its frequency within a period).
*   runs 4 to 6: the band of 2.0 GHz, the band whose line through its 0.30 V and 0.90 V points crosses
*     2.0 GHz nearest vint 0.6 V (if none does, the band whose mean of the two lies nearest 2.0 GHz, at
*     0.6 V), at that crossing v2g: one point a run, (v2g - 0.05 V, vprop = vcm), (v2g + 0.05 V, vprop = vcm)
*     and (v2g, vprop - vcm = +0.1 V), each from its own operating point and a 4 ns settle, so that what is
*     left of the settling is common to the three and drops out of the gains (a form that stepped vint from
*     window to window read a kinked curve at the slow corner).
* Tables (in the run folder, read by benches/ring_post.py, which prints the figures):
*   ring_table.txt (band vint_v freq_ghz power_mw): runs 0 to 5;
*   ring_prop.txt (band vint_v dvprop_v freq_ghz): at v2g, the mean of runs 4 and 5 as the vprop = vcm point
*     (the curve's bend puts it within about 0.3 MHz of the point itself) and run 6.
*   power_mw: ring, v2i_int and v2i_prop from both supplies (their own meters), over the timed periods.
* A band's curve rises with vint (ictl does, and the ring's frequency with it), so its 0.30 V and 0.90 V points
* are its lowest and highest frequencies; the post checks that every band's points rise.
* Loads: as the top wires them, every phase pk drives
*   - the inp of cml_buf k and the inn of cml_buf k+5 (mod 10): ten buffers, enabled (en at vdd), each output
*     on a lane's clock input, 50 fF a side (cap_cmim 5.72u x 5.72u; the 30 fF a side of route is in the
*     cell);
*   - the inp of mpd_sampler k and the inn of mpd_sampler k+5 (mod 10): ten samplers on ref2cml's clock, its
*     ref held low (a preset level): ckp low, ckn high, every master latch tracking. The sampler's data pair
*     has a tail of its own, so its load on the phase is the same with the clock low or high (the ring's
*     frequency moved by 0.008% between the two at typical: mpd_sampler's header); each q on a logic input
*     (sg13_lv inverter 0.5u/1u and 10 fF of wire);
*   - one cml_div2 clock input: p0/p5 the first divider, which drives the second; p1/p6 .. p4/p9 the four
*     dummy dividers, their outputs left open, as in the top.
*   The route from the ring to these blocks is in the ring's own wire load. All the loads, bias and ref2cml
*   take vbcs from the bias block, so its base-current load is the top's (less cml2cmos, which draws none).
* Time step: at most 1/50 of the fastest period of a run (.option method=trap). The first run's step comes from
*   a high guess of band 0 at 0.30 V (fa0hi); each later run's from the points before it (band 4 is slower
*   than band 3, a band at 0.90 V faster than at 0.30 V by its range, the band of 2.0 GHz's points within 8%
*   of it); each run is checked after it, and a run whose step was longer than 1/50 of its fastest measured
*   period runs again with the step that needs. Half that step moved band 0's frequency by 0.1% at typical.
* Run time on one thread: 7.8 min at slow, 9.9 at typical and 10.1 at fast (a shared machine; typical took 7.7
* min in a quieter run).
* KLU solves the matrix (transient only); rshunt (see measures) helps the operating points converge. A point
* whose crossings can't be timed (a run with no operating point has none) is written as "fail", which the post
* refuses.
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (bias, v2i_int, v2i_prop, ring, cml_buf,
* mpd_sampler, ref2cml, cml_div2)
*---- parameters
* guesses (they set only the first run's time step and its windows; every run is checked after it): band 0
* at vint 0.30 V, from the corner's 2.5 V supply (2.36, 2.98 and 3.65 GHz at slow, typical and fast, whose
* vdd25 are 2.375, 2.5 and 2.625 V), 8% over it for the step and 10% under it for the windows; a high guess of
* the ratio of one band to the next slower one there (1.13 to 1.16 for bands 0..3 at every corner)
.csparam fa0hi={1.08*(3.0e9 + 5.2e9*(vdd25 - 2.5))}
.csparam fa0lo={0.90*(3.0e9 + 5.2e9*(vdd25 - 2.5))}
.csparam rbhi=1.17
* the supplies, for the power figures
.csparam vddc={vdd}
.csparam vdd25c={vdd25}
* the windows of a run: starts t1..t4 (window 0 starts at 0), band codes c0..c4, vint l0..l4, vprop - vcm d0..d4
.param t1=10n t2=20n t3=30n t4=40n
.param c0=0 c1=1 c2=2 c3=3 c4=3
.param l0=0.3 l1=0.3 l2=0.3 l3=0.3 l4=0.3
.param d0=0 d1=0 d2=0 d3=0 d4=0
* bit k of band code c
.func bit(c,k) {floor(c/pow(2,k)+0.01) - 2*floor(c/pow(2,k+1)+0.01)}
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* preset logic levels: bias on, ladder off, outputs enabled, the samplers' reference low
Ven  en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vbe  ben 0 {vdd}
Vref refl 0 0
Vb0  b0 0 pwl(0 {vdd*bit(c0,0)} {t1} {vdd*bit(c0,0)} {t1+50p} {vdd*bit(c1,0)} {t2} {vdd*bit(c1,0)}
+ {t2+50p} {vdd*bit(c2,0)} {t3} {vdd*bit(c2,0)} {t3+50p} {vdd*bit(c3,0)} {t4} {vdd*bit(c3,0)}
+ {t4+50p} {vdd*bit(c4,0)})
Vb1  b1 0 pwl(0 {vdd*bit(c0,1)} {t1} {vdd*bit(c0,1)} {t1+50p} {vdd*bit(c1,1)} {t2} {vdd*bit(c1,1)}
+ {t2+50p} {vdd*bit(c2,1)} {t3} {vdd*bit(c2,1)} {t3+50p} {vdd*bit(c3,1)} {t4} {vdd*bit(c3,1)}
+ {t4+50p} {vdd*bit(c4,1)})
Vb2  b2 0 pwl(0 {vdd*bit(c0,2)} {t1} {vdd*bit(c0,2)} {t1+50p} {vdd*bit(c1,2)} {t2} {vdd*bit(c1,2)}
+ {t2+50p} {vdd*bit(c2,2)} {t3} {vdd*bit(c2,2)} {t3+50p} {vdd*bit(c3,2)} {t4} {vdd*bit(c3,2)}
+ {t4+50p} {vdd*bit(c4,2)})
* the integral node and vprop = vcm + dv, a level a window
Vint vint 0 pwl(0 {l0} {t1} {l0} {t1+50p} {l1} {t2} {l1} {t2+50p} {l2} {t3} {l2} {t3+50p} {l3}
+ {t4} {l3} {t4+50p} {l4})
Vdv  vprop vcm pwl(0 {d0} {t1} {d0} {t1+50p} {d1} {t2} {d1} {t2+50p} {d2} {t3} {d2} {t3+50p} {d3}
+ {t4} {d3} {t4+50p} {d4})
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
* the ring and both V-to-Is through their own supply meters
Vm25 vdd25 v25d 0
Vm12 vdd12 v12d 0
Xvi  vint ictl v25d v12d 0 v2i_int
Xvp  vprop vcm ictl ib_v2i v25d 0 v2i_prop
Xr   ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring v25d 0 ring
*---- loads
* the output buffers, enabled; each output on a lane's clock input, 50 fF a side
Xbf0 p0 p5 ben ck0p ck0n vbcs vdd25 vdd12 0 cml_buf
Xbf1 p1 p6 ben ck1p ck1n vbcs vdd25 vdd12 0 cml_buf
Xbf2 p2 p7 ben ck2p ck2n vbcs vdd25 vdd12 0 cml_buf
Xbf3 p3 p8 ben ck3p ck3n vbcs vdd25 vdd12 0 cml_buf
Xbf4 p4 p9 ben ck4p ck4n vbcs vdd25 vdd12 0 cml_buf
Xbf5 p5 p0 ben ck5p ck5n vbcs vdd25 vdd12 0 cml_buf
Xbf6 p6 p1 ben ck6p ck6n vbcs vdd25 vdd12 0 cml_buf
Xbf7 p7 p2 ben ck7p ck7n vbcs vdd25 vdd12 0 cml_buf
Xbf8 p8 p3 ben ck8p ck8n vbcs vdd25 vdd12 0 cml_buf
Xbf9 p9 p4 ben ck9p ck9n vbcs vdd25 vdd12 0 cml_buf
.subckt lane a b vss
XCa a vss cap_cmim w=5.72u l=5.72u
XCb b vss cap_cmim w=5.72u l=5.72u
.ends lane
Xln0 ck0p ck0n 0 lane
Xln1 ck1p ck1n 0 lane
Xln2 ck2p ck2n 0 lane
Xln3 ck3p ck3n 0 lane
Xln4 ck4p ck4n 0 lane
Xln5 ck5p ck5n 0 lane
Xln6 ck6p ck6n 0 lane
Xln7 ck7p ck7n 0 lane
Xln8 ck8p ck8n 0 lane
Xln9 ck9p ck9n 0 lane
* the feedback divider's first two stages on p0/p5, the dummy dividers on the other pairs
Xd1  p0 p5 d1p d1n vbcs vdd25 0 cml_div2
Xd2  d1p d1n d2p d2n vbcs vdd25 0 cml_div2
Xdd1 p1 p6 dd1p dd1n vbcs vdd25 0 cml_div2
Xdd2 p2 p7 dd2p dd2n vbcs vdd25 0 cml_div2
Xdd3 p3 p8 dd3p dd3n vbcs vdd25 0 cml_div2
Xdd4 p4 p9 dd4p dd4n vbcs vdd25 0 cml_div2
* the multiphase phase detector's samplers on ref2cml's clock, held (ref low: masters transparent)
Xr2c refl ckp ckn vbcs vdd25 vdd12 0 ref2cml
Xs0  p0 p5 ckp ckn q0 vbcs vdd25 vdd12 0 mpd_sampler
Xs1  p1 p6 ckp ckn q1 vbcs vdd25 vdd12 0 mpd_sampler
Xs2  p2 p7 ckp ckn q2 vbcs vdd25 vdd12 0 mpd_sampler
Xs3  p3 p8 ckp ckn q3 vbcs vdd25 vdd12 0 mpd_sampler
Xs4  p4 p9 ckp ckn q4 vbcs vdd25 vdd12 0 mpd_sampler
Xs5  p5 p0 ckp ckn q5 vbcs vdd25 vdd12 0 mpd_sampler
Xs6  p6 p1 ckp ckn q6 vbcs vdd25 vdd12 0 mpd_sampler
Xs7  p7 p2 ckp ckn q7 vbcs vdd25 vdd12 0 mpd_sampler
Xs8  p8 p3 ckp ckn q8 vbcs vdd25 vdd12 0 mpd_sampler
Xs9  p9 p4 ckp ckn q9 vbcs vdd25 vdd12 0 mpd_sampler
* the logic's inputs: each q on a standard-cell-sized inverter input plus 10 fF of wire
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
Xq0 q0 vdd12 0 logic_in
Xq1 q1 vdd12 0 logic_in
Xq2 q2 vdd12 0 logic_in
Xq3 q3 vdd12 0 logic_in
Xq4 q4 vdd12 0 logic_in
Xq5 q5 vdd12 0 logic_in
Xq6 q6 vdd12 0 logic_in
Xq7 q7 vdd12 0 logic_in
Xq8 q8 vdd12 0 logic_in
Xq9 q9 vdd12 0 logic_in
* the pumps' bias sinks, into sources at their lv pmos diodes' voltage (as the bias bench takes them)
Vi   vi 0 {vdd-0.5}
Vmi  vi ib_int 0
Vp   vp 0 {vdd-0.5}
Vmp  vp ib_prop 0
* estimated wire of the top on vcm (vint's is the bench source's)
Cwvcm vcm 0 10f
*---- measures
* rshunt: 1 TOhm from every node to ground (2.6 pA at vdd25), a simulator aid: without it the operating point
* of band 6 at vint 0.63 V failed at the fast corner (gmin and source stepping, NaN in the HBTs' self-heating)
.option method=trap klu rshunt=1e12
* the ring's start: p0 and p5 held 0.1 V apart in every run's operating point and released at t = 0, so that the
* ring starts in its first periods in every band (from its balanced point it grew from numerical noise alone:
* with the present samplers, band 4 at typ had not started within its first window, 4.5 ns and three periods)
.ic v(p0)={vdd25-0.15} v(p5)={vdd25-0.25}
.control
set tabfile = ring_table.txt
set propfile = ring_prop.txt
echo "band vint_v freq_ghz power_mw" > $tabfile
echo "band vint_v dvprop_v freq_ghz" > $propfile
save v(p0) v(p5) i(vm25) i(vm12)
* every vector that lasts from one run to the next is made here, before the first run, so that it lives in
* the constant plot. Windows: cw (code), lw (vint), dw (vprop - vcm), sw (settle), flo (a low guess of the
* frequency), kw (0: settle and check only, 1: a point of ring_table.txt, 2: of ring_prop.txt), tw (starts)
let np_min = 3
let fa = vector(8)
let fb = vector(8)
let fm = vector(2)
let fx0 = 0
let okm = 0
let j = 0
let fw = vector(5)
let pw = vector(5)
let ok = vector(5)
let flo = vector(5)
let cw = vector(5)
let lw = vector(5)
let dw = vector(5)
let sw = vector(5)
let kw = vector(5)
let tw = vector(6)
let nw = 4
let run = 0
let again = 0
let tmaxv = 1e-12
let tstop = 0
let fhi = 0
let k = 0
let c = 0
let np = 0
let wk = 0
let a0 = 0
let b0 = 0
let fmx = 0
let nfail = 0
let v2g = 0.6
let band2g = -1
let best = 1e3
let nearb = 0
let neard = 1e30
let vx = 0
let fx = 0
let rng = 0
let pwk = 0
let dv = 0
while run < 7
  * ---- the run's windows
  if run < 4
    let nw = 4
    let k = 0
    while k < 5
      let cw[k] = k + 4*(run - 2*floor(run/2))
      let lw[k] = 0.3 + 0.6*floor(run/2)
      let dw[k] = 0
      let sw[k] = 0.7e-9
      let kw[k] = 1
      let k = k + 1
    end
    let sw[0] = 4.5e-9
  end
  if run eq 0
    let fhi = fa0hi
    let k = 0
    while k < 4
      let flo[k] = fa0lo/rbhi^k
      let k = k + 1
    end
  end
  if run eq 1
    * band 4 is slower than band 3, by about the step from band 2 to band 3
    let fhi = fa[3]*(1 - 0.5*(1 - fa[3]/fa[2]))
    let k = 0
    while k < 4
      let flo[k] = fa[3]*(fa[3]/fa[2])^(k+1)
      let k = k + 1
    end
  end
  if run eq 2
    * a band at 0.90 V: its 0.30 V frequency times its range, at most 1.32 (1.27 to 1.36 at typical)
    let fhi = fa[0]*1.32
    let k = 0
    while k < 4
      let flo[k] = fa[k]*1.2
      let k = k + 1
    end
  end
  if run eq 3
    let rng = fb[3]/fa[3]
    let fhi = fa[4]*rng*1.05
    let k = 0
    while k < 4
      let flo[k] = fa[k+4]*rng*0.95
      let k = k + 1
    end
  end
  if run eq 4
    * ---- the band of 2.0 GHz and its vint, from the lines through each band's two points
    let k = 0
    while k < 8
      if fa[k] <= 2e9
        if fb[k] >= 2e9
          let vx = 0.3 + 0.6*(2e9 - fa[k])/(fb[k] - fa[k])
          if abs(vx - 0.6) < best
            let best = abs(vx - 0.6)
            let band2g = k
            let v2g = vx
          end
        end
      end
      let fx = abs((fa[k] + fb[k])/2 - 2e9)
      if fx < neard
        let neard = fx
        let nearb = k
      end
      let k = k + 1
    end
    if band2g < 0
      echo "ring bench: no band holds 2.0 GHz over vint 0.30 .. 0.90 V; band $&nearb at 0.6 V instead"
      let band2g = nearb
      let v2g = 0.6
    end
    if v2g < 0.35
      let v2g = 0.35
    end
    if v2g > 0.85
      let v2g = 0.85
    end
  end
  if run > 3
    * ---- one point a run, each from its own operating point with the same settle: (v2g - 0.05, 0),
    * ---- (v2g + 0.05, 0), (v2g, +0.1); what is left of the settling is common to the three
    let nw = 1
    let k = 0
    while k < 5
      let cw[k] = band2g
      let lw[k] = v2g
      let dw[k] = 0
      let sw[k] = 4e-9
      let flo[k] = 1.85e9
      let kw[k] = 1
      let k = k + 1
    end
    if run eq 4
      let lw[0] = v2g - 0.05
    end
    if run eq 5
      let lw[0] = v2g + 0.05
    end
    if run eq 6
      let dw[0] = 0.1
      let kw[0] = 2
    end
    let fhi = 2.16e9
  end
  * ---- window times: the settle and np_min + 1 periods of the low guess; the windows after a run's last
  * ---- (copies of it) start after its end
  let tw[0] = 0
  let k = 0
  while k < nw
    let tw[k+1] = tw[k] + sw[k] + (np_min + 1)/flo[k]
    let k = k + 1
  end
  let tstop = tw[nw]
  let k = nw
  while k < 5
    let tw[k+1] = tstop + (k + 1 - nw)*1e-9
    let cw[k] = cw[nw-1]
    let lw[k] = lw[nw-1]
    let dw[k] = dw[nw-1]
    let k = k + 1
  end
  let k = 0
  while k < 5
    let c = cw[k]
    alterparam c$&k = $&c
    let wk = lw[k]
    alterparam l$&k = $&wk
    let wk = dw[k]
    alterparam d$&k = $&wk
    if k > 0
      let wk = tw[k]
      alterparam t$&k = $&wk
    end
    let k = k + 1
  end
  let tmaxv = 1/(50*fhi)
  let again = 1
  while again > 0
    reset
    tran $&tmaxv $&tstop 0 $&tmaxv
    let fmx = 0
    let k = 0
    while k < nw
      let a0 = tw[k] + sw[k]
      let b0 = tw[k+1]
      let ta = -1
      let t2 = -1
      let tl = -1
      meas tran ta when v(p0)=v(p5) rise=1 from=$&a0 to=$&b0 > /dev/null
      meas tran t2 when v(p0)=v(p5) rise=2 from=$&a0 to=$&b0 > /dev/null
      meas tran tl when v(p0)=v(p5) rise=last from=$&a0 to=$&b0 > /dev/null
      let ok[k] = 0
      let fw[k] = 0
      let pw[k] = 0
      if ta > 0
        if t2 > ta
          if tl > t2
            let np = floor((tl - ta)/(t2 - ta) + 0.5)
            if np >= 3
              let fw[k] = np/(tl - ta)
              if fw[k] > fmx
                let fmx = fw[k]
              end
              let i25 = 1e3
              let i12 = 1e3
              meas tran i25 avg i(vm25) from=$&ta to=$&tl > /dev/null
              meas tran i12 avg i(vm12) from=$&ta to=$&tl > /dev/null
              * a current that stayed at its 1 kA sentinel was not measured
              if i25 < 1
                if i12 < 1
                  let ok[k] = 1
                  let pw[k] = (i25*vdd25c + i12*vddc)*1e3
                end
              end
            end
          end
        end
      end
      let k = k + 1
    end
    * the time step must be at most 1/50 of the run's fastest period: if the guess was low, run again
    let again = 0
    if tmaxv*fmx > 0.02
      let tmaxv = 1/(50*1.02*fmx)
      let again = 1
      echo "ring bench: run $&run runs again, its time step was above 1/50 of its fastest period"
    end
    if again eq 0
      * ---- the run's points
      let k = 0
      while k < nw
        let c = cw[k]
        let wk = lw[k]
        let fx = fw[k]/1e9
        let pwk = pw[k]
        let dv = dw[k]
        if run < 2
          let fa[c] = fw[k]
        end
        if run > 3
          if run < 6
            let j = run - 4
            let fm[j] = fw[k]
          end
        end
        if run > 1
          if run < 4
            let fb[c] = fw[k]
          end
        end
        if ok[k] eq 0
          let nfail = nfail + 1
          echo "ring bench: run $&run, band $&c, vint $&wk V, vprop - vcm $&dv V: no whole periods to time"
          if kw[k] eq 1
            echo "$&c $&wk fail fail" >> $tabfile
          end
          if kw[k] eq 2
            echo "$&c $&v2g 0 fail" >> $propfile
            echo "$&c $&v2g $&dv fail" >> $propfile
          end
        else
          echo "run $&run: band $&c vint $&wk V, vprop - vcm $&dv V: $&fx GHz, $&pwk mW"
          if kw[k] eq 1
            echo "$&c $&wk $&fx $&pwk" >> $tabfile
          end
          if kw[k] eq 2
            * the sweep's vprop = vcm point: the mean of runs 4 and 5 (v2g -+ 0.05 V, the same band)
            let okm = 0
            if fm[0] > 0
              if fm[1] > 0
                let okm = 1
              end
            end
            if okm eq 1
              let fx0 = (fm[0] + fm[1])/2e9
              echo "$&c $&v2g 0 $&fx0" >> $propfile
            else
              echo "$&c $&v2g 0 fail" >> $propfile
            end
            echo "$&c $&v2g $&dv $&fx" >> $propfile
          end
        end
        let k = k + 1
      end
    end
    destroy all
  end
  let run = run + 1
end
echo "ring_failed_points = $&nfail"
echo "ring_band_2g_run = $&band2g"
echo "ring_vint_2g_run_v = $&v2g"
.endc
.end
