* div_dummy: the load that div_dummy puts on a ring phase pair, against cml_div2's clock input loaded as in the divider
*
* Two copies of the div2 bench's CML stand-in for the ring (an npn13G2 pair with rppd loads fed by a sine behind
* 50 Ohm, 2.0 GHz, each with its own copy of the tail's bias reference) drive, through 0 V meters, one the div2
* bench's chain (cml_div2, loaded by a second cml_div2, which drives cml2cmos and a copy of div5's input stage),
* the other a div_dummy, whose vdd25 has its own meter. Both share one bias block (vbcs).
* Two runs from the operating point, each to 3.5 ns: "ring", the stand-in's loads shortened to give the ring's
* 0.4 V single-ended (its replica's swing reference, vdd25 - vrefsw), and "div2", the div2 bench's stand-in as it
* is (about 0.5 V), so that the divider's figures here compare with the div2 bench's load_inp_ff, load_inn_ff.
* The load figures (the div2 bench's measure, taken over both halves of the clock): from 1 ns, for each input of
* each cell and two successive input periods (1, 2: the divider's two states), the charge into the input over its
* rising half-cycle (trough to peak) over that half-cycle's swing (rise), and the charge out of it over the falling
* half-cycle that follows (peak to trough) over its swing (fall). The edge figures: the same charge from the trough
* (peak) only to the half-cycle's mid-level crossing, over the voltage there: the load during the edge itself.
* Figures, with RUN ring or div2, CELL div (cml_div2) or dd (div_dummy), IN inp or inn, EDGE rise or fall, K 1 or 2:
*   RUN_load_CELL_IN_EDGEK_ff, RUN_edge_CELL_IN_EDGEK_ff   (fF)
*   RUN_swing_mv          the stand-in's single-ended swing at the divider's inp (first period, mV)
*   load_diff_max_ff      the largest |dd - div| of the load figures over both runs (fF); edge_diff_max_ff of the edges
*   power_mw              div_dummy's power from vdd25, the mean over 1 to 3.5 ns of the ring run
*   vce_NAME_v            each of div_dummy's HBTs' largest collector-emitter voltage over both runs (their first
*                         point is the operating point) and an idle run (the stand-ins' tails stopped at 0.5 ns, to
*                         4 ns: both inputs at vdd25, as when the ring stops); vce_max_v the largest of the
*                         npn13G2, vce_hv_max_v of the npn13G2v
* Run time: 39, 71 and 66 s of CPU at typical, slow and fast (signoff sim, one core, commit 8dfc045, 2026-12-21, the
*   machine's other cores busy; 34, 40 and 55 s in an earlier run of the same files). Figures of those runs
*   (transistor schematic):
*   load_diff_max_ff 0.080, 0.095, 0.068; edge_diff_max_ff 0.16, 0.20, 0.13; power_mw 1.47, 1.26, 1.71;
*   vce_max_v 1.12, 1.04, 1.17; vce_hv_max_v 1.52, 1.47, 1.60 (typical, slow, fast); each load figure is in
*   div_dummy's header.
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells (bias, cml_div2, cml2cmos, div_dummy)
*------------------------------------------------------------ parameters
.param fin=2e9
.param tstop_src=1
* the stand-in's load length: 3.71u in the div2 bench; lring gives 0.4 V
.param lring=2.90u
.param lsl=2.90u
.option method=trap
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* bias: enabled, ladder off; each current sink goes to its user's supply
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
* the sine behind 50 Ohm of each stand-in; ip is high at t = 0
Vsp sp 0 sin(1.5 0.5 {fin} 0 0 90)
Vsn sn 0 sin(1.5 -0.5 {fin} 0 0 90)
Vstop stop 0 pwl(0 0 {tstop_src} 0 {tstop_src+50p} {vdd})
* stand-in d, for the divider
Rspd sp bspd 50
Rsnd sn bsnd 50
XQsad ind bspd std 0 npn13G2 Nx=1
XQsbd ipd bsnd std 0 npn13G2 Nx=1
XQstd std vbstd sted 0 npn13G2v Nx=4
XRstd sted 0 0 rppd w=1u l=1.855u
XRlad vdd25 ipd 0 rppd w=1u l={lsl}
XRlbd vdd25 ind 0 rppd w=1u l={lsl}
XRsrd vdd25 vbstd 0 rppd w=1u l=55.1u
XQsrd vbstd vbstd esrd 0 npn13G2v Nx=1
XRsed esrd 0 0 rppd w=1u l=7.42u
XCsbd vbstd 0 cap_cmim w=18.3u l=18.3u
XMstd vbstd stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* stand-in m, for div_dummy
Rspm sp bspm 50
Rsnm sn bsnm 50
XQsam inm bspm stm 0 npn13G2 Nx=1
XQsbm ipm bsnm stm 0 npn13G2 Nx=1
XQstm stm vbstm stem 0 npn13G2v Nx=4
XRstm stem 0 0 rppd w=1u l=1.855u
XRlam vdd25 ipm 0 rppd w=1u l={lsl}
XRlbm vdd25 inm 0 rppd w=1u l={lsl}
XRsrm vdd25 vbstm 0 rppd w=1u l=55.1u
XQsrm vbstm vbstm esrm 0 npn13G2v Nx=1
XRsem esrm 0 0 rppd w=1u l=7.42u
XCsbm vbstm 0 cap_cmim w=18.3u l=18.3u
XMstm vbstm stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
*------------------------------------------------------------ DUT
* meters on the inputs (the stand-in's side is ipd/ind, ipm/inm)
Vmpd ipd ipxd 0
Vmnd ind inxd 0
Vmpm ipm ipxm 0
Vmnm inm inxm 0
Xd1 ipxd inxd o1p o1n vbcs vdd25 0 cml_div2
Vmdd vdd25 vddm 0
Xdd ipxm inxm vbcs vddm 0 div_dummy
*------------------------------------------------------------ loads
* the ring-to-divider wire (estimate, 100 um of Metal2 a side), on each stand-in
Cwpd ipd 0 10f
Cwnd ind 0 10f
Cwpm ipm 0 10f
Cwnm inm 0 10f
* the divider's next stage, as in the div2 bench: cml_div2, cml2cmos, a copy of div5's input stage and its wire
Xd2 o1p o1n o2p o2n vbcs vdd25 0 cml_div2
Xc o2p o2n ck vbcs vdd25 vdd12 0 cml2cmos
XMln ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp ckb ck vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwck ck 0 10f
*------------------------------------------------------------ measures
.control
* results are kept in variables: each tran makes a new plot, and a vector stays in the plot it was made in.
* meas results go to meas.log (a failed meas still reports on the log)
* div_dummy's HBTs: name, collector, emitter (the bench's nets), 1 for an npn13G2v
set hn = ( qfp qfn qtfp qtfn qt qc1 qc2 qu1 qu2 )
set hc = ( xdd.ci xdd.ci xdd.cp xdd.cn xdd.t xdd.e1 xdd.e2 xdd.m xdd.m )
set he = ( xdd.cp xdd.cnx xdd.efp xdd.efn xdd.et xdd.t xdd.t xdd.e1 xdd.e2 )
set hv = ( 0 0 1 1 1 0 0 0 0 )
set nh = 9
set vce = ( 0 0 0 0 0 0 0 0 0 )
set dmax = 0
set emax = 0
set per = 5e-10
* runs: ring (lsl 2.90u), div2 (3.71u); cells: div (stand-in d), dd (stand-in m); inputs p, n
set rn = ( ring div2 )
set rl = ( 2.90u 3.71u )
set xn = ( div dd )
set xs = ( d m )
set sn = ( p n )
foreach r 1 2
  set run = $rn[$r]
  alterparam lsl = $rl[$r]
  reset
  tran 2p 3.5n
  if $r = 1
    let pw = i(vmdd)*v(vdd25)
    meas tran pavg avg pw from=1n to=3.5n >> meas.log
    set pdd = $&pavg
  end
  foreach si 1 2
    set s = $sn[$si]
    * each cell's start of the period in t0v (a trough lies a quarter period after each start)
    let t0v = vector(2)
    let t0v[0] = 1e-9
    let t0v[1] = 1e-9
    foreach k 1 2
      foreach xi 1 2
        set x = $xn[$xi]
        set y = $xs[$xi]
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
        echo {$run}_load_{$x}_in{$s}_rise{$k}_ff = $&cr
        echo {$run}_load_{$x}_in{$s}_fall{$k}_ff = $&cf
        echo {$run}_edge_{$x}_in{$s}_rise{$k}_ff = $&cer
        echo {$run}_edge_{$x}_in{$s}_fall{$k}_ff = $&cef
        let t0v[ix] = tl2 - $per/4
        if $xi = 1
          set cr0 = $&cr
          set cf0 = $&cf
          set cer0 = $&cer
          set cef0 = $&cef
          if $si = 1 and $k = 1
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
  let vo = vector($nh)
  let j = 0
  foreach y $vce
    let vo[j] = $y
    let j = j + 1
  end
  let j = 1
  while j le $nh
    let vx = v($hc[$&j]) - v($he[$&j])
    meas tran vn max vx >> meas.log
    if vn gt vo[j-1]
      let vo[j-1] = vn
    end
    let j = j + 1
  end
  set vce = ( $&vo )
end
* idle: the stand-ins' tails stop at 0.5 ns, both inputs go to vdd25
alterparam tstop_src = 0.5e-9
reset
tran 2p 4n
let vo = vector($nh)
let j = 0
foreach y $vce
  let vo[j] = $y
  let j = j + 1
end
let j = 1
while j le $nh
  let vx = v($hc[$&j]) - v($he[$&j])
  meas tran vn max vx >> meas.log
  if vn gt vo[j-1]
    let vo[j-1] = vn
  end
  let j = j + 1
end
set vce = ( $&vo )
let load_diff_max_ff = $dmax
let edge_diff_max_ff = $emax
let power_mw = $pdd*1e3
print load_diff_max_ff edge_diff_max_ff power_mw
let vce_max_v = 0
let vce_hv_max_v = 0
let j = 1
while j le $nh
  let vk = $vce[$&j]
  echo vce_$hn[$&j]_v = $&vk
  if $hv[$&j] eq 0 and vk gt vce_max_v
    let vce_max_v = vk
  end
  if $hv[$&j] eq 1 and vk gt vce_hv_max_v
    let vce_hv_max_v = vk
  end
  let j = j + 1
end
print vce_max_v vce_hv_max_v
* the simulator's CPU time so far, as sim_cpu_s (benches/ngspice_cpu.sh), for the README's table of the benches' time
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
