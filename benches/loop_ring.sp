* loop_ring: the ring's band of 2.0 GHz as the logic's calibration finds it, for the loop bench's preset and model
*
* What it measures, in one transient of the ring loaded as in the top (the ring bench's circuit: bias, v2i_int and
* v2i_prop summing into ictl, the ring, and every block its phases drive, each cell whole; see loads):
*   1. the band search: the ring at the search tap (the ladder's tap 7, vint = vdd x (0.3125 + 0.025 x 7) at the
*      corner's 1.2 V supply) in band 7, then each faster band in turn, until the first band at or above 2.0 GHz (or
*      band 0): every band the logic's search can count (its count of clk half-periods over 64 reference cycles,
*      64 x f / 1 GHz at its mean, is 128 or more whatever its phase from there on). The deck goes on in the band
*      the logic more probably chooses (the nearer of that band and the one before it, ties to the faster: "The
*      logic: opphase_ctrl", The sequence, step 2; with whole counts a tie goes to the faster, so the faster is the
*      more probable while its distance from 128 exceeds the slower's by under half a count); the bench's script
*      works the odds of every choice from the table (model/calibration.py) and refuses a band they make unlikely;
*   2. the chosen band at the ladder's taps about 2.0 GHz: a tap at a time (vint = vdd x (0.3125 + 0.025 k)), the next
*      tap from the secant of the two points nearest 2.0 GHz (at first 0.8 GHz/V from the search tap), until two
*      adjacent taps bracket 2.0 GHz (the pair the trim's walk ends on) or five taps are read (then exit 1);
*   3. K_prop: at the pair's last-read tap, vprop - vcm stepped from 0 to +0.1 V (the ring bench's step).
* Each point's frequency is that of p0 - p5 from the times of its rising zero crossings over the whole periods of
*   its window (at least three).
* Start: one transient from a 1 ns ramp of both supplies from 0 V with no operating point, the band bits rising with
*   the supplies, a 20 uA, 100 ps current pulse into p0 at 1.5 ns (the ring bench's start, and its reasons).
* Windows and settles:
*   - the first window (band 7 at the search tap) starts 60 ns after the ramp: the ring bench's first settle (the bias
*     block's unit tail within 0.5% of its operating point 22 to 31 ns after the ramp, vbcs settled in 32 to 57 ns,
*     the ring at slow within 1% of its final frequency from 52 ns: the ring bench's header and the note "Ring
*     bench: no operating point at the slow and fast corners");
*   - each further band 0.7 ns after its band switch (the ring bench's: the swing is the replica's and does not move
*     with the band capacitors, and each capacitor's bottom plate sits at 0 V on or off); the band's window holds
*     4.5 periods of the band before it (a slower one), so at least three whole periods;
*   - a tap window 16 ns after a step of vint of more than one tap, 12 ns after a step of one tap, and the K_prop
*     window 12 ns after its vprop step: after a 0.05 V step of vint the replica loop left the ring 0.07% above its
*     final frequency 8 ns after the step and within 0.01% from 12 ns at typical (16 ns at slow); after 0 to 0.6 V
*     1.1% at 16 ns; a vprop step alone read K_prop 1% low 8 ns after it (the note "Ring bench: its points after a
*     step of vint read the replica loop's overshoot"). The pair's second tap and the K_prop point each follow a step
*     of about the same size and sign in ictl (one tap, 20 to 27 MHz of ring, against +0.1 V of vprop - vcm, 22 to 28
*     MHz: the runs below), so that what the replica loop leaves of them is common to the gain's two points and to
*     K_prop's two;
*   - each tap and K_prop window holds 7.5 periods of 1.9 GHz (at least six whole periods).
* Time step: method=trap, at most 10 ps (50 a 2.0 GHz period, the ring bench's and the loop bench's step) over every
*   window and the 1 ns before it; at most 20 ps over the first 58 ns and over each settle after a step of vint or
*   vprop but its last 1 ns. tran runs at 20 ps and a bench element, step_bound (benches/step_bound.va, the jitter
*   ring deck's), bounds the step to 10 ps while its enable is high: nothing of the IP is touched, and trap's order
*   is kept. Against a run at 10 ps throughout (a copy of this deck, typical, 2026-12-21, schematic) the windows read
*   -139 to +62 ppm apart in the band search (bands 7 to 3 at 60 to 76 ns: the ring's start still moves at that level
*   there, and the two starts differ), +10 and +60 ppm at taps 8 and 9 (0.25% of the gain), K_prop 269.70 MHz/V in
*   both; 239 against 309 s of CPU.
* The taps here are the design's voltages, vdd x (0.3125 + 0.025 k); the bench's script moves the trim's readings to
*   the bias block's own taps (the bias bench's, run beside this deck) along the curve through these points.
* Table (in the run folder, read by the bench's script, sim/loop_prestage.py): loop_ring.txt, one row a window:
*   kind (0 a band search point at the search tap, 1 a tap point of the chosen band, 2 the K_prop point), band, tap,
*   vint_v, dvprop_v (vprop - vcm), df_khz (the frequency less 2.0 GHz, in kHz: echo writes six digits, which
*   leaves 1 kHz at the band search's points and 0.1 kHz about 2.0 GHz), t_ns (the window's start). A window without three whole periods ends
*   the run (exit 1).
* Prints: ring_band_chosen (the deck's choice), ring_tap_lo (the pair's lower tap), ring_windows, ring_end_ns, and
*   the simulator's CPU at each window's end (rusage).
* Figures (the bench loop_pre at commit 0721a24, a commit of the pre-stage's branch not in the project's main yet,
*   `signoff sim` at each corner, 2026-12-21, schematic, one corner at a time with two of its runs on the machine's 8
*   cores and up to 7 others'; typical / slow / fast): bands counted 7 to 3 / 7 to 1 / 7 and 6; the chosen band 4 / 2
*   / 7 (at fast with odds 0.62: band 7 at 1.9291 GHz and band 6 at 2.0827 GHz are 4.54 and 5.30 counts from 128);
*   the pair taps 8, 9 / 10, 11 / 9, 10 at 1.98838, 2.01236 / 1.98717, 2.00728 / 1.98271, 2.00966 GHz; 2.0 GHz at
*   vint 0.6296 / 0.6595 / 0.6975 V with K_int 799.1 / 708.8 / 855.9 MHz/V there; K_prop 269.7 / 223.5 / 281.9 MHz/V;
*   the run 125.7 / 139.1 / 119.4 ns long, 221 / 218 / 273 s of CPU (the ring bench's 698 / 696 / 872 s in the model
*   bench's runs of 0bbd6f7 the same day).
*---- models
* supplied by the command: the kit's models at the corner, and the cells (bias, v2i_int, v2i_prop, ring_core,
* ring_replica, cml_buf, mpd_sampler, ref2cml, cml_div2, div_dummy); the ring, which wires its two cells, from its
* own file; step_bound from benches/step_bound.va (compiled at the start)
.include $ROOT/blocks/ring.sp
.model step_bound_m step_bound tmax=10p
*---- parameters
.csparam vddc={vdd}
*---- stimulus
* both supplies and the preset logic levels ramp from 0 V in 1 ns
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* preset logic levels: bias on, ladder off, outputs enabled, the samplers' reference low
Ven  en 0 pwl(0 0 1n {vdd})
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vbe  ben 0 pwl(0 0 1n {vdd})
Vref refl 0 0
* the band bits: 0 or 1 (Vc0..Vc2, set window by window) times the 1.2 V supply, each through 1 kOhm into 50 fF (50
* ps edges, as the ring bench's); band 7 from the start
Vc0  nc0 0 dc 1
Vc1  nc1 0 dc 1
Vc2  nc2 0 dc 1
Rc0  nc0 0 1meg
Rc1  nc1 0 1meg
Rc2  nc2 0 1meg
Bb0  b0s 0 V = v(vdd12)*v(nc0)
Bb1  b1s 0 V = v(vdd12)*v(nc1)
Bb2  b2s 0 V = v(vdd12)*v(nc2)
Rb0  b0s b0 1k
Rb1  b1s b1 1k
Rb2  b2s b2 1k
Cb0  b0 0 50f
Cb1  b1 0 50f
Cb2  b2 0 50f
* the integral node and vprop - vcm: bench sources, set window by window; the search tap from the start
Vint vint 0 dc {vdd*(0.3125 + 0.025*7)}
Vdv  vprop vcm dc 0
* the ring's start
Ikick 0 p0 pulse(0 20u 1.5n 20p 20p 60p 1)
* the step bound's enable (see the header)
Vbs nbs 0 dc 0
Nbs nbs step_bound_m
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
* the ring and both V-to-Is through their own supply meters
Vm25 vdd25 v25d 0
Vm12 vdd12 v12d 0
Xvi  vint ictl v25d v12d 0 v2i_int
Xvp  vprop vcm ictl ib_v2i v25d 0 v2i_prop
Xr   ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring v25d 0 ring
*---- loads
* as the top wires them (the ring bench's loads section gives what each phase drives and why): the ten output
* buffers, enabled, each output on a lane's clock input, 50 fF a side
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
* the feedback divider's first two stages on p0/p5, the dummy dividers' loads (div_dummy) on the other pairs
Xd1  p0 p5 d1p d1n vbcs vdd25 0 cml_div2
Xd2  d1p d1n d2p d2n vbcs vdd25 0 cml_div2
Xdd1 p1 p6 vbcs vdd25 0 div_dummy
Xdd2 p2 p7 vbcs vdd25 0 div_dummy
Xdd3 p3 p8 vbcs vdd25 0 div_dummy
Xdd4 p4 p9 vbcs vdd25 0 div_dummy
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
* the pumps' bias sinks, into sources at their lv pmos diodes' voltage (as the bias bench takes them), rising
* with the supplies
Vi   vi 0 pwl(0 0 1n {vdd-0.5})
Vmi  vi ib_int 0
Vp   vp 0 pwl(0 0 1n {vdd-0.5})
Vmp  vp ib_prop 0
* estimated wire of the top on vcm (vint's is the bench source's)
Cwvcm vcm 0 10f
*---- measures
* rshunt: the ring bench's simulator aid (1 TOhm from every node to ground)
.option method=trap klu rshunt=1e12
.control
pre_shell openvaf $ROOT/benches/step_bound.va -o step_bound.osdi
pre_osdi step_bound.osdi
set num_threads=1
set numdgt=12
save v(p0) v(p5)
set tabfile = loop_ring.txt
echo "kind band tap vint_v dvprop_v df_khz t_ns" > $tabfile
* ---- constants: the target, the settles, the windows' spans
let ft = 2.0e9
let ct = 128
let settle0 = 58n
let lead = 2n
let bset = 0.7n
let vset1 = 12n
let vsetn = 16n
let tail = 1n
let twtap = 7.5/1.9e9
let kguess = 0.8e9
let dvp = 0.1
let maxtap = 5
let vstep = vddc*0.025
* ---- the run's state
let ftap = vector(16)
let k = 0
while k < 16
  let ftap[k] = -1
  let k = k + 1
end
let band = 7
let tap = 7
let vb = vddc*(0.3125 + 0.025*7)
let dv = 0
let kind = 0
let phase = 0
let nw = 0
let ntap = 0
let first = 1
let cprev = 0
let havep = 0
let chosen = -1
let klo = -1
let kp = -1
let tnow = 0
let wst = settle0 + lead
let wen = wst + 4.5/1.0e9
let tsb = settle0
let done = 0
let fw = 0
while done eq 0
* ---- to the window's end (a settle at 20 ps first when tsb is set: the bound goes on 1 ns before the window)
  if tsb > 0
    delete all
    stop when time > $&tsb
    if first eq 1
      let first = 0
      tran 20p 2u 0 20p
    else
      resume
    end
    alter vbs dc = 1
  end
  delete all
  stop when time > $&wen
  resume
  let tlast = time[length(time) - 1]
  if tlast lt wen - 1p
    echo "loop ring: the transient ended at $&tlast s, before the window's end at $&wen s"
    quit 1
  end
  rusage trantime
* ---- the window's frequency: whole periods of p0 - p5
  let ta = -1
  let t2 = -1
  let tl = -1
  meas tran ta when v(p0)=v(p5) rise=1 from=$&wst to=$&wen > /dev/null
  meas tran t2 when v(p0)=v(p5) rise=2 from=$&wst to=$&wen > /dev/null
  meas tran tl when v(p0)=v(p5) rise=last from=$&wst to=$&wen > /dev/null
  let np = 0
  if ta > 0
    if t2 > ta
      if tl > t2
        let np = floor((tl - ta)/(t2 - ta) + 0.5)
      end
    end
  end
  if np < 3
    echo "loop ring: window $&nw (kind $&kind, band $&band, tap $&tap, vint $&vb V): fewer than three whole periods"
    quit 1
  end
  let fw = np/(tl - ta)
  let fk = (fw - ft)/1e3
  let tns = wst*1e9
  echo "$&kind $&band $&tap $&vb $&dv $&fk $&tns" >> $tabfile
  echo "loop ring: window $&nw (kind $&kind): band $&band tap $&tap vint $&vb V dv $&dv V: $&np periods, $&fw Hz"
  let nw = nw + 1
  let tnow = wen
  let tsb = 0
* ---- what the window was for, and the next one
  if phase eq 0
* the band search: this band's exact count; the search ends at the first band at or above 2.0 GHz (where every
* count the logic can read is 128 or more) or at band 0; the more probable of the logic's choices there
    let c = 64*fw/1e9
    let ends = 0
    if fw >= ft
      let ends = 1
    end
    if band eq 0
      let ends = 1
    end
    if ends eq 1
      let chosen = band
      if havep eq 1
        if fw >= ft
          if (c - ct) - (ct - cprev) >= 0.5
            let chosen = band + 1
          end
        end
      end
      let phase = 1
      echo "ring_band_chosen = $&chosen"
      if chosen ne band
        let ftap[7] = fprev
      else
        let ftap[7] = fw
      end
      let band = chosen
    else
      let cprev = c
      let fprev = fw
      let havep = 1
      let band = band - 1
      let wst = tnow + bset
      let wen = wst + 4.5/fw
    end
    if phase eq 1
* the chosen band's search point is its tap 7 point; switch back to it when the search went one band past it
      let b0v = band - 2*floor(band/2)
      let b1v = floor(band/2) - 2*floor(band/4)
      let b2v = floor(band/4)
      alter vc0 dc = b0v
      alter vc1 dc = b1v
      alter vc2 dc = b2v
    else
      let b0v = band - 2*floor(band/2)
      let b1v = floor(band/2) - 2*floor(band/4)
      let b2v = floor(band/4)
      alter vc0 dc = b0v
      alter vc1 dc = b1v
      alter vc2 dc = b2v
    end
  else
    if phase eq 1
      let ftap[tap] = fw
      let ntap = ntap + 1
    end
    if phase eq 2
      let kprop_hz_per_v = (fw - ftap[tap])/dvp
      let done = 1
    end
  end
  if phase eq 1
* ---- the taps: a bracket of 2.0 GHz by two adjacent measured taps ends this phase
    let kb = -1
    let ka = 16
    let k = 0
    while k < 16
      if ftap[k] > 0
        if ftap[k] < ft
          let kb = k
        end
      end
      let k = k + 1
    end
    let k = 15
    while k >= 0
      if ftap[k] >= ft
        let ka = k
      end
      let k = k - 1
    end
    let bracket = 0
    if kb >= 0
      if ka eq kb + 1
        let bracket = 1
      end
    end
    if bracket eq 1
      let klo = kb
      let phase = 2
      echo "ring_tap_lo = $&klo"
* K_prop at the pair's last-read tap: vprop - vcm +0.1 V
      let dv = dvp
      let kind = 2
      alter vdv dc = dv
      let wst = tnow + vset1
      let wen = wst + twtap
      let tsb = wst - tail
      alter vbs dc = 0
    else
      if ntap >= maxtap
        echo "loop ring: no two adjacent taps bracket 2.0 GHz in band $&band after $&maxtap taps"
        quit 1
      end
* the next tap: the secant of the two measured points nearest 2.0 GHz (the guess alone with one point)
      let kn1 = -1
      let kn2 = -1
      let dn1 = 1e30
      let dn2 = 1e30
      let k = 0
      while k < 16
        if ftap[k] > 0
          let dd = abs(ftap[k] - ft)
          if dd < dn1
            let kn2 = kn1
            let dn2 = dn1
            let kn1 = k
            let dn1 = dd
          else
            if dd < dn2
              let kn2 = k
              let dn2 = dd
            end
          end
        end
        let k = k + 1
      end
      let slope = kguess*vstep
      if kn2 >= 0
        let slope = (ftap[kn1] - ftap[kn2])/(kn1 - kn2)
      end
      if slope < 0.3e9*vstep
        let slope = 0.3e9*vstep
      end
      if slope > 3e9*vstep
        let slope = 3e9*vstep
      end
      let xs = kn1 + (ft - ftap[kn1])/slope
      let kn = floor(xs)
      if kn <= kb
        let kn = kb + 1
      end
      if kn >= ka
        let kn = ka - 1
      end
      if ftap[kn] > 0
        let kn = kn + 1
        if kn >= ka
          let kn = kn - 2
        end
      end
      if kn < 0
        echo "loop ring: 2.0 GHz lies below tap 0 in band $&band: the logic's trim would leave the taps"
        quit 1
      end
      if kn > 15
        echo "loop ring: 2.0 GHz lies above tap 15 in band $&band: the logic's trim would leave the taps"
        quit 1
      end
      let kind = 1
      let stp = abs(kn - tap)
      let tap = kn
      let vb = vddc*(0.3125 + 0.025*tap)
      alter vint dc = vb
      let vs = vsetn
      if stp < 1.5
        let vs = vset1
      end
      let wst = tnow + vs
      let wen = wst + twtap
      let tsb = wst - tail
      alter vbs dc = 0
    end
  end
end
let ring_windows = nw
let ring_end_ns = tnow*1e9
print kprop_hz_per_v ring_windows ring_end_ns
rusage trantime tranpoints
.endc
.end
