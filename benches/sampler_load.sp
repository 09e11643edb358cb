* sampler_load: the load that sampler_load puts on a ring phase pair, against mpd_sampler's loaded as in the top, with
* the samplers' clock low, high and at both its edges
*
* Two copies of the div_dummy bench's CML stand-in for the ring (an npn13G2 pair with rppd loads fed by a sine behind
* 50 Ohm, 2.0 GHz, each with its own copy of the tail's bias reference, 10 fF of wire a side) drive, through 0 V
* meters, one an mpd_sampler, its q on a logic input (an sg13_lv inverter 0.5u/1u and 10 fF of wire, as in the top),
* the other a sampler_load, whose vdd25 has its own meter. Both take the clock of the IP's path: a 100 MHz reference
* (an ideal pulse behind 50 Ohm, 80 ps edges) into refbuf and ref2cml (ref also on a logic input, the pfd's, as in the
* sampler bench), and share one bias block (vbcs). Two such pairs side by side: "ring", the stand-ins' loads at
* 2.90u, the ring's 0.4 V single-ended (its replica's swing reference), and "low", loads at 2.10u, about 0.3 V (the
* ring's phases as they stand in the mpd bench).
* Start: no operating point. The supplies ramp from 0 in 1 ns and the run starts with uic (the circuit's power-up).
*   The operating point of this circuit (KLU and Sparse, with and without first guesses for the latches' nodes,
*   gmin and source stepping; scratch runs of 2026-12-21) converged at some corners and stand-in swings and not at
*   others (each sampler's two latches have a balanced operating point besides their stable ones, the sampler
*   bench's header). The bias block's vbcs is within 3 mV of its final value 30 ns after the ramp and within
*   0.1 mV from 50 ns at slow in this circuit (a scratch run at 10 ps steps, 2026-12-21); the windows start at
*   40.5 ns, where it stands within about 0.5 mV (0.25% of the tails' current, the same for both cells).
* One transient to 51.5 ns at 10 ps steps, bounded to 2 ps from 39.5 to 49 ns by a bench element (step_bound,
*   benches/step_bound.va, compiled into the run folder by openvaf at the start, on a node of its own: the jitter
*   ring deck's), so that the windows are timed at 2 ps as the div_dummy bench's.
* The reference rises at 1.07 ns + k 10 ns and falls 5 ns later: the clock's crossing, some 0.24 to 0.40 ns after
*   the source's edge begins (refbuf, ref2cml and the samplers' decision point), then falls between two crossings of
*   the data (inp's troughs at 0.886 ns + k/fin at slow; a scratch run of this circuit, 2026-12-21), and the masters
*   decide inp low (ck_margin_ps, below, gives the distance). Four windows of two data periods each: "ckrise" from
*   40.5 ns (the data half-cycles in which the clock rises and the masters regenerate), "hold" from 42.5 ns (the
*   clock high: the masters hold), "ckfall" from 45.5 ns (the clock falls), "track" from 47.5 ns (the clock low:
*   the masters track, as in the ring bench and the jitter ring deck).
* The load figures (the div_dummy bench's measure, over both halves of the data): in each window, for each input of
* each cell and two successive input periods (1, 2), the charge into the input over its rising half-cycle (trough
* to peak) over that half-cycle's swing (rise), and the charge out of it over the falling half-cycle that follows
* (peak to trough) over its swing (fall). The edge figures: the same charge from the trough (peak) only to the
* half-cycle's mid-level crossing, over the voltage there.
* Figures, with RUN ring or low, W ckrise, hold, ckfall or track, CELL smp (mpd_sampler) or sl (sampler_load), IN inp
* or inn, EDGE rise or fall, K 1 or 2:
*   RUN_W_load_CELL_IN_EDGEK_ff, RUN_W_edge_CELL_IN_EDGEK_ff   (fF)
*   RUN_swing_mv          the stand-in's single-ended swing at the sampler's inp (the hold window's first period, mV)
*   RUN_held_smp_mv, RUN_held_sl_mv   each cell's master latch, mp - mn at 44 ns (the clock high): the two decide alike
*   ck_margin_ps          the time from the clock's rising crossing (ckp - ckn, in the ckrise window) to the nearest
*                         crossing of either pair's data: the masters do not decide from near balance
*   load_diff_max_ff      the largest |sl - smp| of the load figures over both runs and every window (fF);
*                         edge_diff_max_ff of the edges
*   power_mw              sampler_load's power from vdd25 (ring pair), the mean over 40.5 to 49 ns
*   vce_NAME_v            each of sampler_load's HBTs' largest collector-emitter voltage from 40 ns to the end, over
*                         both cells, the windows and an idle end (the stand-ins' tails stopped at 49.1 ns, to 51.5 ns:
*                         both inputs at vdd25, as when the ring stops); vce_max_v the largest of the npn13G2,
*                         vce_hv_max_v of the npn13G2v
* Runs (signoff sim signoff/opphase.toml sampler_load at each corner, commit 630e6c3, 2026-12-21, transistor
*   schematic, one core beside up to eight other runs on the machine's eight cores): 52.9, 52.7 and 52.8 s of CPU
*   at typical, slow and fast (the whole signoff sim, user and system). Figures of those runs: load_diff_max_ff
*   0.024, 0.090, 0.029; edge_diff_max_ff 0.030, 0.126, 0.076; ck_margin_ps 94, 74, 41; ring_held_smp_mv -265.9,
*   -264.4, -266.9 against ring_held_sl_mv -266.2, -265.0, -267.0; power_mw 0.654, 0.564, 0.761; vce_max_v 1.14,
*   1.16, 1.13; vce_hv_max_v 1.54, 1.49, 1.62; ring_swing_mv 405, 407, 406; low_swing_mv 308, 310, 308 (typical,
*   slow, fast); each load figure is in sampler_load's header.
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells (bias, refbuf, ref2cml, mpd_sampler,
* sampler_load); step_bound from benches/step_bound.va (compiled at the start)
.model step_bound_m step_bound tmax=2p
*------------------------------------------------------------ parameters
.param fin=2e9
.param tstop_src=49.1n
.option method=trap klu
*------------------------------------------------------------ stimulus
* supplies ramp up in 1 ns (the power-up every run starts with)
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* bias: enabled, ladder off; each current sink goes to its user's supply
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
* reference: 100 MHz behind 50 Ohm, 80 ps edges, rising at 1.07 ns + k 10 ns; refbuf and ref2cml make the clock
Vref rs 0 pulse(0 {vdd} 1.07n 80p 80p 4.92n 10n)
Rref rs ref_in 50
Xrb ref_in ref vdd12 0 refbuf
Xr2c ref ckp ckn vbcs vdd25 vdd12 0 ref2cml
* the sine behind 50 Ohm of each stand-in; ip rises through in at t = 0 (its peaks at 0.125 ns + k/fin)
Vsp sp 0 sin(1.5 0.5 {fin} 0 0 0)
Vsn sn 0 sin(1.5 -0.5 {fin} 0 0 0)
* the stand-ins' tails stop at tstop_src (the idle end)
Vstop stop 0 pwl(0 0 {tstop_src} 0 {tstop_src+50p} {vdd})
* the step bound's enable: 2 ps from 39.5 to 49 ns
Vbs nbs 0 pwl(0 0 39.5n 0 39.51n 1 49n 1 49.01n 0)
Nbs nbs step_bound_m
* stand-ins d1 (the sampler) and m1 (sampler_load) at the ring's swing, d2 and m2 at the low swing
Rspd1 sp bspd1 50
Rsnd1 sn bsnd1 50
XQsad1 ind1 bspd1 std1 0 npn13G2 Nx=1
XQsbd1 ipd1 bsnd1 std1 0 npn13G2 Nx=1
XQstd1 std1 vbstd1 sted1 0 npn13G2v Nx=4
XRstd1 sted1 0 0 rppd w=1u l=1.855u
XRlad1 vdd25 ipd1 0 rppd w=1u l=2.90u
XRlbd1 vdd25 ind1 0 rppd w=1u l=2.90u
XRsrd1 vdd25 vbstd1 0 rppd w=1u l=55.1u
XQsrd1 vbstd1 vbstd1 esrd1 0 npn13G2v Nx=1
XRsed1 esrd1 0 0 rppd w=1u l=7.42u
XCsbd1 vbstd1 0 cap_cmim w=18.3u l=18.3u
XMstd1 vbstd1 stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Rspm1 sp bspm1 50
Rsnm1 sn bsnm1 50
XQsam1 inm1 bspm1 stm1 0 npn13G2 Nx=1
XQsbm1 ipm1 bsnm1 stm1 0 npn13G2 Nx=1
XQstm1 stm1 vbstm1 stem1 0 npn13G2v Nx=4
XRstm1 stem1 0 0 rppd w=1u l=1.855u
XRlam1 vdd25 ipm1 0 rppd w=1u l=2.90u
XRlbm1 vdd25 inm1 0 rppd w=1u l=2.90u
XRsrm1 vdd25 vbstm1 0 rppd w=1u l=55.1u
XQsrm1 vbstm1 vbstm1 esrm1 0 npn13G2v Nx=1
XRsem1 esrm1 0 0 rppd w=1u l=7.42u
XCsbm1 vbstm1 0 cap_cmim w=18.3u l=18.3u
XMstm1 vbstm1 stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Rspd2 sp bspd2 50
Rsnd2 sn bsnd2 50
XQsad2 ind2 bspd2 std2 0 npn13G2 Nx=1
XQsbd2 ipd2 bsnd2 std2 0 npn13G2 Nx=1
XQstd2 std2 vbstd2 sted2 0 npn13G2v Nx=4
XRstd2 sted2 0 0 rppd w=1u l=1.855u
XRlad2 vdd25 ipd2 0 rppd w=1u l=2.10u
XRlbd2 vdd25 ind2 0 rppd w=1u l=2.10u
XRsrd2 vdd25 vbstd2 0 rppd w=1u l=55.1u
XQsrd2 vbstd2 vbstd2 esrd2 0 npn13G2v Nx=1
XRsed2 esrd2 0 0 rppd w=1u l=7.42u
XCsbd2 vbstd2 0 cap_cmim w=18.3u l=18.3u
XMstd2 vbstd2 stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Rspm2 sp bspm2 50
Rsnm2 sn bsnm2 50
XQsam2 inm2 bspm2 stm2 0 npn13G2 Nx=1
XQsbm2 ipm2 bsnm2 stm2 0 npn13G2 Nx=1
XQstm2 stm2 vbstm2 stem2 0 npn13G2v Nx=4
XRstm2 stem2 0 0 rppd w=1u l=1.855u
XRlam2 vdd25 ipm2 0 rppd w=1u l=2.10u
XRlbm2 vdd25 inm2 0 rppd w=1u l=2.10u
XRsrm2 vdd25 vbstm2 0 rppd w=1u l=55.1u
XQsrm2 vbstm2 vbstm2 esrm2 0 npn13G2v Nx=1
XRsem2 esrm2 0 0 rppd w=1u l=7.42u
XCsbm2 vbstm2 0 cap_cmim w=18.3u l=18.3u
XMstm2 vbstm2 stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
*------------------------------------------------------------ DUT
* meters on the inputs (the stand-in's side is ipY/inY) and on sampler_load's vdd25 (ring pair)
Vmpd1 ipd1 ipxd1 0
Vmnd1 ind1 inxd1 0
Vmpm1 ipm1 ipxm1 0
Vmnm1 inm1 inxm1 0
Vmpd2 ipd2 ipxd2 0
Vmnd2 ind2 inxd2 0
Vmpm2 ipm2 ipxm2 0
Vmnm2 inm2 inxm2 0
Xsm1 ipxd1 inxd1 ckp ckn q1 vbcs vdd25 vdd12 0 mpd_sampler
Vmsl vdd25 vddm 0
Xsl1 ipxm1 inxm1 ckp ckn vbcs vddm 0 sampler_load
Xsm2 ipxd2 inxd2 ckp ckn q2 vbcs vdd25 vdd12 0 mpd_sampler
Xsl2 ipxm2 inxm2 ckp ckn vbcs vdd25 0 sampler_load
*------------------------------------------------------------ loads
* the ring-to-block wire (estimate, 100 um of Metal2 a side), on each stand-in
Cwpd1 ipd1 0 10f
Cwnd1 ind1 0 10f
Cwpm1 ipm1 0 10f
Cwnm1 inm1 0 10f
Cwpd2 ipd2 0 10f
Cwnd2 ind2 0 10f
Cwpm2 ipm2 0 10f
Cwnm2 inm2 0 10f
* the logic's inputs: each q and (at the pfd) ref, a standard-cell-sized inverter input plus 10 fF of wire
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
Xlq1 q1 vdd12 0 logic_in
Xlq2 q2 vdd12 0 logic_in
Xlref ref vdd12 0 logic_in
* estimated wire of ref to the pfd and ref2cml, as in the top
Cwref ref 0 10f
*------------------------------------------------------------ measures
.control
pre_shell openvaf $ROOT/benches/step_bound.va -o step_bound.osdi
pre_osdi step_bound.osdi
* meas results go to meas.log (a failed meas still reports on the log)
* sampler_load's HBTs: name, collector, emitter (inside the cell), 1 for an npn13G2v
set hn = ( qtd qm1 qm2 qtm qcm1 qcm2 qk1 qk2 qcm3 qm3 qm4 qts )
set hc = ( td an ap tm k1 k2 mp mn hm mn mp ts )
set he = ( etm td td etm tm tm k1 k2 tm hm3 hm4 ets )
set hv = ( 1 0 0 1 0 0 0 0 0 0 0 1 )
set nh = 12
set dmax = 0
set emax = 0
set per = 5e-10
tran 10p 51.5n 0 10p uic
let tlast = time[length(time) - 1]
if tlast lt 51.49e-9
  echo "sampler_load bench: the transient ended at $&tlast s, before 51.5 ns"
  quit 1
end
let pw = i(vmsl)*v(vdd25)
meas tran pavg avg pw from=40.5n to=49n >> meas.log
let power_mw = pavg*1e3
* the clock's rising edge (the masters' decision) against the data: the ckp - ckn crossing's distance to the
* nearest crossing of each pair's data (ring, low) in the ckrise window
let dck = v(ckp) - v(ckn)
meas tran tcr when dck=0 rise=1 td=40.5n >> meas.log
let ck_margin_ps = 1e6
foreach r 1 2
  let dd = v(ipd{$r}) - v(ind{$r})
  foreach tc $&tcr
    let ta = $tc - 0.3n
    foreach nx 1 2 3
      meas tran tx when dd=0 cross=$nx td=$&ta >> meas.log
      let mg = abs(tx - $tc)*1e12
      if mg lt ck_margin_ps
        let ck_margin_ps = mg
      end
    end
  end
end
print ck_margin_ps
* pairs: ring (stand-ins d1, m1), low (d2, m2); windows; cells smp (d), sl (m); inputs p, n
set rn = ( ring low )
set wn = ( ckrise hold ckfall track )
set wt = ( 40.5e-9 42.5e-9 45.5e-9 47.5e-9 )
set xn = ( smp sl )
set xs = ( d m )
set sn = ( p n )
foreach r 1 2
  set run = $rn[$r]
  meas tran hsm find v(xsm{$r}.mp) at=44n >> meas.log
  meas tran hsn find v(xsm{$r}.mn) at=44n >> meas.log
  let held = (hsm - hsn)*1e3
  echo {$run}_held_smp_mv = $&held
  meas tran hsm find v(xsl{$r}.mp) at=44n >> meas.log
  meas tran hsn find v(xsl{$r}.mn) at=44n >> meas.log
  let held = (hsm - hsn)*1e3
  echo {$run}_held_sl_mv = $&held
  foreach wi 1 2 3 4
    set w = $wn[$wi]
    foreach si 1 2
      set s = $sn[$si]
      * each cell's start of the period in t0v (a trough lies a quarter period after each start)
      let t0v = vector(2)
      let t0v[0] = $wt[$wi]
      let t0v[1] = $wt[$wi]
      foreach k 1 2
        foreach xi 1 2
          set x = $xn[$xi]
          set y = $xs[$xi]{$r}
          let vin = v(i{$s}{$y})
          let iin = i(vm{$s}{$y})
          let ix = $xi - 1
          let t0 = t0v[ix]
          let tw = t0 + $per
          meas tran tl min_at vin from=$&t0 to=$&tw >> meas.log
          let tw = tl + $per
          meas tran th max_at vin from=$&tl to=$&tw >> meas.log
          let tw = th + $per
          meas tran tl2 min_at vin from=$&th to=$&tw >> meas.log
          meas tran vl find vin at=$&tl >> meas.log
          meas tran vh find vin at=$&th >> meas.log
          meas tran vl2 find vin at=$&tl2 >> meas.log
          meas tran qr integ iin from=$&tl to=$&th >> meas.log
          meas tran qf integ iin from=$&th to=$&tl2 >> meas.log
          let vmr = (vl + vh)/2
          let vmf = (vh + vl2)/2
          meas tran tmr when vin=$&vmr rise=1 td=$&tl >> meas.log
          meas tran tmf when vin=$&vmf fall=1 td=$&th >> meas.log
          meas tran qer integ iin from=$&tl to=$&tmr >> meas.log
          meas tran qef integ iin from=$&th to=$&tmf >> meas.log
          let cr = qr/(vh - vl)*1e15
          let cf = qf/(vl2 - vh)*1e15
          let cer = qer/(vmr - vl)*1e15
          let cef = qef/(vmf - vh)*1e15
          echo {$run}_{$w}_load_{$x}_in{$s}_rise{$k}_ff = $&cr
          echo {$run}_{$w}_load_{$x}_in{$s}_fall{$k}_ff = $&cf
          echo {$run}_{$w}_edge_{$x}_in{$s}_rise{$k}_ff = $&cer
          echo {$run}_{$w}_edge_{$x}_in{$s}_fall{$k}_ff = $&cef
          let t0v[ix] = tl2 - $per/4
          if $xi = 1
            set cr0 = $&cr
            set cf0 = $&cf
            set cer0 = $&cer
            set cef0 = $&cef
            if $si = 1 and $k = 1 and $wi = 2
              let swmv = (vh - vl)*1e3
              echo {$run}_swing_mv = $&swmv
            end
          else
            let d1 = abs(cr - $cr0)
            let d2 = abs(cf - $cf0)
            let dm = (d1 + d2 + abs(d1 - d2))/2
            if dm > $dmax
              set dmax = $&dm
            end
            let d1 = abs(cer - $cer0)
            let d2 = abs(cef - $cef0)
            let dm = (d1 + d2 + abs(d1 - d2))/2
            if dm > $emax
              set emax = $&dm
            end
          end
        end
      end
    end
  end
end
* breakdown: each HBT's largest Vce over both cells from 40 ns to the end
let vce_max_v = 0
let vce_hv_max_v = 0
let j = 1
while j le $nh
  let vk = 0
  foreach r 1 2
    let vx = v(xsl{$r}.$hc[$&j]) - v(xsl{$r}.$he[$&j])
    meas tran vn max vx from=40n to=51.5n >> meas.log
    if vn gt vk
      let vk = vn
    end
  end
  echo vce_$hn[$&j]_v = $&vk
  if $hv[$&j] eq 0 and vk gt vce_max_v
    let vce_max_v = vk
  end
  if $hv[$&j] eq 1 and vk gt vce_hv_max_v
    let vce_hv_max_v = vk
  end
  let j = j + 1
end
let load_diff_max_ff = $dmax
let edge_diff_max_ff = $emax
print load_diff_max_ff edge_diff_max_ff power_mw vce_max_v vce_hv_max_v
* the simulator's CPU time so far, as sim_cpu_s (benches/ngspice_cpu.sh), for the README's table of the benches' time
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
