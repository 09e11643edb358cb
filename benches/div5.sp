* div5: the CMOS divide-by-5 from a cml2cmos-like driver into the pfd's fb input; ratio, start after reset,
* duty, clock-to-out, edges, power, reset level and the operating point
*
* Method. The 500 MHz clock is an ideal pulse source behind 50 Ohm with 60 ps edges into two sg13_lv inverters
* sized as cml2cmos's last two stages (2u/4u, then the 4u/8u output inverter), with cml2cmos's 5 fF output wire
* and 10 fF of wire on to div5's input. rstb is low for the first 5 ns and rises in 100 ps (as the loop bench
* releases it). out drives the pfd's fb input (ref held low by a source, outputs with 5 fF each), the 10 fF wire
* from div5 to the pfd (the top's estimate) and the logic's clock input (a 0.5u/1u inverter with 10 fF of wire,
* the loop bench's logic_in).
* Run A (500 MHz, rstb crossing vdd/2 at 5.05 ns, 450 ps after an input rising edge): figures at vdd/2 on the
* div5 pins.
*   first_edge_cycles: the input rising edges after rstb crosses vdd/2, up to and including the one that
*   launches the first rising edge of out (the edges before out's first rise). ratio: the mean period of out over
*   four cycles (its 2nd to 6th rising edges) over the input's mean period (20 cycles); ratio_min/ratio_max:
*   the shortest and longest of those four periods over the input period (a glitch or a lost edge shows there).
*   duty_pct: out high time over its period (2nd cycle). tcq_ps: in rising 50% to out rising 50% (out's 3rd rise,
*   from the input rising edge that launched it). rise_ps/fall_ps: 10-90% of out. power_uw: div5's own vdd12
*   power over the four periods. reset_out_max_mv: the highest out from the operating point to the release;
*   reset_q_max_mv: the highest of the three state bits over the same time (all three must be low);
*   op_mid_mv: at the operating point (t = 0, rstb low), the largest distance from its nearest rail of any
*   latch node (a latch resting mid-rail shows here); reset_ok is 1 when out stays below 10% of vdd
*   throughout reset and every state bit is low, else 0.
* Run B (500 MHz, rstb crossing at 6.05 ns, 550 ps before an input rising edge): first_edge_cycles_b, which must
* equal first_edge_cycles.
* Run C (600 MHz, the margin check, rstb crossing at 5.05 ns, 550 ps before an input rising edge): ratio_600,
*   ratio_min_600, ratio_max_600, first_edge_cycles_600, duty_600_pct, tcq_600_ps.
*---- models
* supplied by signoff: the kit's models at the corner, and the cells
*---- parameters
.param fin=500meg te=60p tdel=0.5n trel=5n
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* the clock: pulse behind 50 Ohm into cml2cmos's last two stages
Vck cks 0 pulse(0 {vdd} {tdel} {te} {te} {0.5/fin-te} {1/fin})
Rck cks ckr 50
XMa1n cka ckr 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1p cka ckr vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2n in cka 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2p in cka vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cwcka cka 0 2f
* cml2cmos's output wire (5 fF) and the wire on to div5 (100 um, 10 fF)
Cwin in 0 15f
* reset: low, then rising in 100 ps at trel
Vrst rstb 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
*---- DUT
Vmd vdd12 vdiv 0
Xdut in rstb out vdiv 0 div5
*---- loads
* the pfd's fb input, ref held low; its outputs lightly loaded
Vref refl 0 0
Xpfd refl out up upb dn dnb vdd12 0 pfd
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
* the wire from div5 to the pfd (100 um, 10 fF) and the logic's clock input (inverter 0.5u/1u, 10 fF of wire)
Cwfb out 0 10f
XMln lgy out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp lgy out vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwlg out 0 10f
*---- measures
.option method=trap
.control
* each tran makes a new plot: figures are printed before the next run
* meas lines write to meas.log; a failed meas voids the run (its figure is used below)
set num_threads=1
foreach run 1 2 3
  if $run = 2
    alterparam trel=6n
  end
  if $run = 3
    alterparam trel=5n
    alterparam fin=600meg
  end
  reset
  tran 1p 70n 0 5p
  let vh = v(vdd12)[0]
  let v10 = 0.1*vh
  let v50 = 0.5*vh
  let v90 = 0.9*vh
  meas tran trl when v(rstb)=$&v50 rise=1 >> meas.log
  meas tran to1 when v(out)=$&v50 rise=1 >> meas.log
* the input's rising edges after the release, up to out's first rise
  let ncyc = 0
  let k = 1
  while k <= 8
    meas tran tek when v(in)=$&v50 rise=$&k td=$&trl >> meas.log
    if tek < to1
      let ncyc = k
    end
    let k = k + 1
  end
* out's rising edges 2..6 and the input period
  meas tran to2 when v(out)=$&v50 rise=2 >> meas.log
  meas tran to3 when v(out)=$&v50 rise=3 >> meas.log
  meas tran to4 when v(out)=$&v50 rise=4 >> meas.log
  meas tran to5 when v(out)=$&v50 rise=5 >> meas.log
  meas tran to6 when v(out)=$&v50 rise=6 >> meas.log
  meas tran ti1 when v(in)=$&v50 rise=1 td=$&to2 >> meas.log
  meas tran ti21 when v(in)=$&v50 rise=21 td=$&to2 >> meas.log
  let tin = (ti21 - ti1)/20
  let per = vector(4)
  let per[0] = (to3 - to2)/tin
  let per[1] = (to4 - to3)/tin
  let per[2] = (to5 - to4)/tin
  let per[3] = (to6 - to5)/tin
  let ratio = (to6 - to2)/4/tin
  let ratio_min = vecmin(per)
  let ratio_max = vecmax(per)
  meas tran tf2 when v(out)=$&v50 fall=1 td=$&to2 >> meas.log
  let duty_pct = (tf2 - to2)/(to3 - to2)*100
* tcq: the last input rising edge before out's 3rd rise
  let tlaunch = to3 - tin
  meas tran til when v(in)=$&v50 rise=1 td=$&tlaunch >> meas.log
  let tcq_ps = (to3 - til)*1e12
  let first_edge_cycles = ncyc
  if $run = 1
    meas tran tr1 when v(out)=$&v10 rise=2 >> meas.log
    meas tran tr2 when v(out)=$&v90 rise=2 >> meas.log
    meas tran tf1 when v(out)=$&v90 fall=2 >> meas.log
    meas tran tf9 when v(out)=$&v10 fall=2 >> meas.log
    let rise_ps = (tr2 - tr1)*1e12
    let fall_ps = (tf9 - tf1)*1e12
    let pd = i(vmd)*v(vdd12)
    meas tran pav avg pd from=$&to2 to=$&to6 >> meas.log
    let power_uw = pav*1e6
    meas tran omax max v(out) from=0 to=$&trl >> meas.log
    meas tran q0max max v(xdut.q0) from=0 to=$&trl >> meas.log
    meas tran q1max max v(xdut.q1) from=0 to=$&trl >> meas.log
    meas tran q2max max v(xdut.q2) from=0 to=$&trl >> meas.log
    let reset_out_max_mv = omax*1e3
    let qm = vector(3)
    let qm[0] = q0max
    let qm[1] = q1max
    let qm[2] = q2max
    let reset_q_max_mv = vecmax(qm)*1e3
* the operating point: every latch node within reach of a rail
    let op_mid_mv = 0
    foreach nd ma0 mb0 mf0 sa0 sf0 ma1 mb1 mf1 sa1 sf1 ma2 mb2 mf2 sa2 sf2 q0 q1 q2 ck ckb
      let vn = v(xdut.$nd)[0]
      let dmid = vn
      if vh - vn < dmid
        let dmid = vh - vn
      end
      if dmid*1e3 > op_mid_mv
        let op_mid_mv = dmid*1e3
      end
    end
    let reset_ok = 0
    if omax < v10
      if vecmax(qm) < v10
        let reset_ok = 1
      end
    end
    print ratio ratio_min ratio_max first_edge_cycles duty_pct tcq_ps rise_ps fall_ps power_uw
    print reset_out_max_mv reset_q_max_mv op_mid_mv reset_ok
  end
  if $run = 2
    let first_edge_cycles_b = ncyc
    print first_edge_cycles_b
  end
  if $run = 3
    let ratio_600 = ratio
    let ratio_min_600 = ratio_min
    let ratio_max_600 = ratio_max
    let first_edge_cycles_600 = ncyc
    let duty_600_pct = duty_pct
    let tcq_600_ps = tcq_ps
    print ratio_600 ratio_min_600 ratio_max_600 first_edge_cycles_600 duty_600_pct tcq_600_ps
  end
end
.endc
.end
