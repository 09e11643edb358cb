* pump: cp_int and cp_prop with the loop filter and the bias block, driven by the pfd
* Figures: each pump's up and dn currents (the loop model's parameters), cp_prop's current at the codes the
* bandwidth trim uses, up/dn mismatch over vint's range, both pumps' hold (cp_int's leakage, and vprop held while up
* stays on), the static phase offset, the pumps' power; and, from benches/pump_post.py on this deck's output, the
* two rows' figures: trim_err_pct (pump_trim) and mismatch_pct (pump_match).
*
* Method. ref and fb stand for refbuf's and div5's outputs: 100 MHz sources behind 50 Ohm with 60 ps edges
* (logic-level edges, as those blocks give them) into the real pfd, whose outputs (with 10 fF of wire each) drive
* both pumps. cp_int's output goes through a 0 V meter (Vmi) into lf's vint (69.6 pF, preset to vint0 by .ic and
* then free); cp_prop's through another (Vmp) into lf's vprop. Each run starts from the DC operating point (no
* supply ramp): the bias block, vcm and vint are at their operating points at t = 0.
* Pulse runs (charge per pulse over a known width, into lf). Cycle k's reference edge is at t0 + k x 10 ns (t0 = 2.5
* ns). Cycle 0: ref and fb rise together; the operating point leaves the pfd's two flip-flops at their metastable
* balance (y at 0.62 V at typical) and cycle 0 ends it. Then cycle k has fb delayed by dk from ref: runs A, B, C 0,
* +0.1 and -0.1 ns (cycles 1 to 3), +1, +2, -1 and -2 ns (4 to 7); the five short runs +1, +2, -1 and -2 ns in
* cycles 1 to 4. fb falls with ref, 5 ns after ref's rise (the pfd acts on rising edges only; one falling edge a
* cycle costs the solver one burst of time points, not two). The charge of a cycle is the meter current integrated
* from 2.5 ns before to 7.5 ns after that cycle's ref edge. The up current is the charge difference between fb late
* by 2 ns and by 1 ns, over 1 ns (the common reset pulse and any injection cancel); the dn current likewise with fb
* early; the mismatch is their difference over their mean. vint moves by less than 1 mV.
* Runs A (vint0 = 0.6 V, pc = 8), B (0.3 V, pc = 0), C (0.9 V, pc = 15): cycles 0 to 7 and the hold, 190 ns each;
* then pc = 1, 2, 4, 0 and 15 at 0.6 V, 50 ns each (cycles 0 to 4): every cp_prop code of the trim row at vint 0.6
* V. In A the four pulses follow the offset cycles' 0.1 ns pulses, whose few mV on vprop have decayed through rp*cp
* (18.5 ns) to well under a mV by then.
* One in-phase cycle is the whole start: the operating point holds everything else, and the next zero-delay cycle
* already reads what a later one does (cp_int's charge 0.0200 fC in a second in-phase cycle, 0.0205 fC in the zero
* cycle after it: run A of the revision of 0bbd6f7, which ran two in-phase cycles, with a first form of this deck's
* step bounds; typical, ngspice, 2026-12-21, schematic). t0 is the start's one time: the integration window's 2.5 ns
* before the first edge. A start from a supply ramp would wait for the bias block here (22 to 31 ns today, the bias
* bench); from the operating point, a faster power-up of the bias block changes nothing in this deck.
* The codes run apart, each from its own operating point, not in one run with pc stepped: a code change kicks
* cp_prop's replica loop, and vbn then rings at about 50 MHz, +-4.3 mV, losing some 13% of it in 140 ns (a draft of
* this deck's run A with pc stepped from 8 to 1 at 81 ns, at most 50 ps steps; typical, ngspice, 2026-12-21,
* schematic; the pulses of a run from the operating point leave vbn within 0.01 mV); a run's operating point costs
* about 2.6 s of CPU, a settle of the ring several microseconds.
* Charges. Each is the trapezoid sum of the meter's current over the solver's own time points (those whose
* interval's middle lies in the window), the rule by which trap integrates lf's capacitors, so it is their charge.
* ngspice's meas INTEG, which the revision of 0bbd6f7 used, applies Simpson's rules wherever two or three successive
* steps are equal (ngspice-45's measure code, measure_rms_integral): in the 20 ps steps that weights trap's
* point-to-point ringing of the current unevenly and made the figures move with the time points alone (the failure
* note "Pump bench: the charges moved with the time points because meas INTEG is not the solver's rule"). The
* revision of 0bbd6f7 at a largest step of 19, 20 and 21 ps (runs C, pc = 1 and pc = 0; typical, ngspice,
* 2026-12-21, schematic): with meas INTEG mismatch_0p9_pct 1.45 / 1.04 / 1.17, offset_0p9_ps 10.79 / 11.23 / 9.48,
* ii_0p9 up 18.429 / 18.393 / 18.435 uA; the trapezoid of the same runs' points 1.18 / 1.13 / 1.05, 9.67 / 9.70 /
* 9.48, 18.389 / 18.392 / 18.388 uA.
* Time step. At most 20 ps in each measured pulse, from 0.25 ns before the cycle's earlier rising edge to 1 ns after
* its later one (where the earlier study of the step put the need: at 50 ps the mismatch moved by up to 1.6 points,
* the failure note "Pump bench: the up/dn mismatch moved with the solver's time points"); at most 200 ps elsewhere
* up to the hold; up to the tran's 2 ns in the hold. ngspice's tran takes one largest step for the whole run, so two
* bench elements bound it: step_bound (benches/step_bound.va, as in benches/jitter_ring.sp) on nodes of their own,
* Nbp at 20 ps while Vbp is high (the pulses' windows) and Nbc at 200 ps while Vbc is high (up to the hold's rise).
* Each bound is a truncation-error limit, not a breakpoint. The windows and the bounds with the trapezoid, run pc =
* 1 (typical, ngspice, 2026-12-21, schematic): each of its four pulses' charges moved by at most 0.013 fC (0.06%)
* into vprop and 0.027 fC (0.14%) into vint with a window's end from 0.5 to 7 ns after the later edge, its start
* from 0 to 1 ns before the earlier one, the 200 ps bound down to 20 ps, or the 20 ps bound down to 10 ps; the 20 ps
* of the windows is kept, as the earlier study asks.
* Figures: ii_0p6_up_ua, ii_0p6_dn_ua (and 0p3, 0p9), their means iint_0p6_ua (0p3, 0p9; iint_ua is A's),
* mismatch_0p6_pct (0p3, 0p9); ip_pcN_up_ua, ip_pcN_dn_ua and their mean ip_pcN_ua for pc = 0, 1, 2, 4, 8, 15 at
* vint 0.6 V (each bit alone, the nominal 8 and the largest 15); iprop8_ua, iprop0_ua, iprop15_ua (the same means);
* ip_pc0_vint0p3_up_ua, _dn_ua and ip_pc15_vint0p9_up_ua, _dn_ua: cp_prop in runs B and C.
* The static phase offset is the fb delay at which cp_int's net charge per cycle is zero: cycle 1's charge over the
* slope from cycles 2 and 3 (positive: fb lags ref); prop_offset the same for cp_prop.
* Hold in A, B, C: hold goes high at thold (80 ns), the end of cycle 7's window; cycle 8's reference edge, with no
* fb edge, sets up, which then stays high (a reference without feedback), the case in which an unheld proportional
* pump runs vprop to its rail; the reference makes no edge after it (later edges change nothing at the pfd's
* outputs). ii_hold_na: cp_int's mean current into vint over the last hwin (50 ns) of the run, after hlead (60 ns)
* of hold: the tail of the last pumped pulse and of the hold's own edge falls about 5.5 times every 10 ns, from -31
* nA over the hold's first 10 ns to within 0.5 pA of its steady 5 pA after 60 ns (the run A named above with the
* first step bounds); the largest in size (signed) of the three runs; hold_leak_mv_us: that current on lf's C_int
* (69.6 pF, the design value). leak_0p6, leak_0p3, leak_0p9: vint's slope from 20 ns after thold to the end in each
* run, in mV/us; they are at the solver's resolution (about 0.1 uV over the 90 ns, 0.001 mV/us) and include the
* tail. hold_vprop_mv: the largest |vprop - vcm| over the last 20 ns, after 88 ns of up held high (the last pumped
* pulse has decayed through rp*cp, 18.5 ns, by then; an unheld pump's 48 uA into rp, 12.2 kOhm, would give about 590
* mV).
* Rows (benches/pump_post.py, from the pulse runs' currents above): trim_err_pct, the largest in size of cp_prop's
* bit errors 100 ((I(pc) - I(0)) / (I(15) - I(0)) / (pc / 15) - 1) for pc = 1, 2, 4, 8, I the mean of up and dn at
* vint 0.6 V, printed as its size (trim_err_signed_pct and trim_err_pcN_pct signed); mismatch_pct, the largest in
* size of 200 (up - dn) / (up + dn) over cp_int at vint 0.3, 0.6, 0.9 V and cp_prop at pc 0, 8, 15, printed as its
* size (mismatch_signed_pct, mismatch_int_V_pct and mismatch_prop_pcN_pct signed).
* Steering timing (run A, cycle 5's up pulse and cycle 7's dn pulse, vdd/2 crossings): prop_steer_skew_ps, the
* largest time between a cp_prop steering switch's gate and its dummy's gate on either edge; prop_drive_ps, the
* largest delay from the pfd's up or dn to one of those gates.
* Power: each pump's vdd12 through its own 0 V meter, the mean over cycles 1 to 7's windows of run A (10 to 80 ns,
* pc = 8, the pfd pulsing each cycle): p_cpi_uw, p_cpp_uw. The bias block's sinks (10 uA each) come out of the
* pumps' diodes and are counted there.
* Next stages: v2i_int and v2i_prop take vint and vprop on MOS gates (no DC load); not instantiated.
* Figures (this deck, `signoff sim signoff/opphase.toml pump --corner X`, 2026-12-21, schematic; its commit is not
* in the project), typical / slow / fast: trim_err_pct 0.52 / 0.62 / 0.75 (pc = 4, 1, 2, each positive);
* mismatch_pct 1.53 / 1.15 / 2.10 (cp_int at vint 0.6 V, -1.53; cp_int at 0.9 V, +1.15; cp_prop at pc = 15, +2.10).
* cp_int up/dn (uA): vint 0.3 V 20.08/20.36, 18.58/18.74, 22.39/22.79; 0.6 V 19.88/20.18, 18.42/18.51, 22.11/22.50;
* 0.9 V 18.38/18.19, 16.87/16.68, 20.50/20.56. cp_prop's mean at pc = 0, 8, 15 (uA): 15.26, 45.95, 72.62; 14.54,
* 43.71, 69.05; 16.37, 49.13, 77.51. offset_0p3/0p6/0p9_ps -5.79/-0.75/9.93, -6.38/1.30/12.03, -4.74/-1.47/8.88.
* ii_hold_na 0.0096 / -0.0196 / 0.0240; hold_vprop_mv 0.42 / 0.88 / 0.15; p_cpi_uw 95.0 / 82.1 / 112.8, p_cpp_uw
* 93.2 / 82.4 / 107.7; prop_steer_skew_ps 3.96 / 5.55 / 3.63, prop_drive_ps 50.2 / 73.0 / 36.9.
* The revision of 0bbd6f7 (three 200 ns and five 61 ns runs at 20 ps throughout, meas INTEG), the same command and
* day: trim_err_pct 0.55 / 0.61 / 0.94 (pc = 1, 2, 1), mismatch_pct 1.29 / 0.87 / 2.19 (cp_int at 0.6 V, cp_int at
* 0.3 V, cp_prop at pc = 0). How they moved, split by a third reading: that revision's own runs summed by the
* trapezoid (its run.sp with each meas INTEG replaced by the trapezoid above, ngspice, the same day). The quadrature
* alone: mismatch_pct 1.53 / 0.97 / 2.14, the largest single moves cp_int's mismatch at 0.9 V at slow (+0.06 to
* +0.93 points) and at fast (-0.85 to -0.26), offset_0p9_ps at typical (11.23 to 9.70), the model's overlap currents
* (from the offsets) by up to 21% at 0.9 V; the currents by 0.54% at most (cp_int's dn at 0.9 V at slow). This
* deck's timeline and steps against that third reading: every current within 0.27% (cp_prop at pc = 15 in run C at
* fast; those the model reads within 0.20%, its bit weights, differences of two currents, within 0.40%), each
* mismatch within 0.22 points, each trim bit within 0.25 points (pc = 1 at fast, 0.94 to 0.70), each cp_int offset
* within 0.55 ps, cp_prop's within 1.0 ps (prop_offset_0p9_ps at fast, +0.22 to -0.73; no row and nothing in the
* model reads it), ii_hold_na within 2.2%, hold_vprop_mv within 6% (0.159 to 0.149 mV at fast), power within 0.01 uW
* and the steering within 0.24 ps; in places more than a largest step of 19 or 21 ps in place of 20 moves them with
* the trapezoid (up to 0.12 points, 0.22 ps and 0.1% in the runs above), none near a row's limit.
* Time: 108.0 / 108.5 / 97.8 s of CPU (user and system of the signoff sim command, 2026-12-21, the machine at a load
* of about 8 on its 8 cores; 106.9 / 105.7 / 111.2 s in an earlier run of the same simulation that day); the
* revision of 0bbd6f7 294.5 / 261.2 / 263.4 s the same way and day (374 s at typical earlier that day, the machine
* more loaded). Where it goes (typical, ngspice on this run.sp alone, 101.6 s): runs A, B, C 12.0 to 12.7 s of
* transient each (about 2,130 time points and 6,600 iterations), the short runs 7.4 to 7.8 s each (1,330 points,
* 4,080 iterations), the eight operating points about 2.7 s each (22 s), the rest 5 s. The revision of 0bbd6f7 the
* same way (299 s): A, B, C 57 to 58 s each (11,000 points at about 55 a ns, of which the hold's 110 ns some 6,000),
* the short runs 18.7 s each (3,550 points), the operating points 24 s.
* tests/test_pump_deck.py runs this deck's control on a stand-in DUT (tests/cases/pump_mock) with known charges.
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells; step_bound from benches/step_bound.va
* (compiled into the run folder by openvaf at the start)
.model sb_pulse step_bound tmax=20p
.model sb_cycle step_bound tmax=200p
*------------------------------------------------------------ parameters
* t0: the first reference edge; cycle k's reference edge is at t0 + k x 10 ns, its charge window from 2.5 ns
* before it to 7.5 ns after. dk: fb's delay from ref in cycle k (cycle 0 in phase); w0, w1: the 20 ps window's
* start before the earlier of the two rising edges and its end after the later. thold: the hold's rise, at the end
* of cycle 7's window; hlead, hwin: the hold's settle and the leakage's averaging window after it. See the header
* for each one's reason.
.param te=60p t0=2.5n w0=0.25n w1=1n vint0=0.6 hlead=60n hwin=50n
.param thold={t0+77.5n}
.param pc0v=0 pc1v=0 pc2v=0 pc3v=1
.param d1=0 d2=0.1n d3=-0.1n d4=1n d5=2n d6=-1n d7=-2n
.csparam t0c={t0}
.csparam tholdc={thold}
.csparam hleadc={hlead}
.csparam hwinc={hwin}
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vhold hold 0 pulse(0 {vdd} {thold} 100p 100p 1u 2u)
Vpc0 pc0 0 {pc0v*vdd}
Vpc1 pc1 0 {pc1v*vdd}
Vpc2 pc2 0 {pc2v*vdd}
Vpc3 pc3 0 {pc3v*vdd}
* reference: 100 MHz, rising at t0 + k x 10 ns for cycles 0 to 8 (cycle 8's edge, after fb's last, sets up for
* the hold), 5 ns high; then it stays low
Vref refp 0 pwl(0 0
+ {t0} 0 {t0+te} {vdd} {t0+5n} {vdd} {t0+5n+te} 0
+ {t0+10n} 0 {t0+10n+te} {vdd} {t0+15n} {vdd} {t0+15n+te} 0
+ {t0+20n} 0 {t0+20n+te} {vdd} {t0+25n} {vdd} {t0+25n+te} 0
+ {t0+30n} 0 {t0+30n+te} {vdd} {t0+35n} {vdd} {t0+35n+te} 0
+ {t0+40n} 0 {t0+40n+te} {vdd} {t0+45n} {vdd} {t0+45n+te} 0
+ {t0+50n} 0 {t0+50n+te} {vdd} {t0+55n} {vdd} {t0+55n+te} 0
+ {t0+60n} 0 {t0+60n+te} {vdd} {t0+65n} {vdd} {t0+65n+te} 0
+ {t0+70n} 0 {t0+70n+te} {vdd} {t0+75n} {vdd} {t0+75n+te} 0
+ {t0+80n} 0 {t0+80n+te} {vdd} {t0+85n} {vdd} {t0+85n+te} 0
+ )
Rref refp ref 50
* feedback: cycle 0 in phase, cycle k rising dk after ref; it falls with ref (5 ns after ref's rise); no edge from
* cycle 8 on
Vfb fbs 0 pwl(0 0
+ {t0} 0 {t0+te} {vdd} {t0+5n} {vdd} {t0+5n+te} 0
+ {t0+10n+d1} 0 {t0+10n+d1+te} {vdd} {t0+15n} {vdd} {t0+15n+te} 0
+ {t0+20n+d2} 0 {t0+20n+d2+te} {vdd} {t0+25n} {vdd} {t0+25n+te} 0
+ {t0+30n+d3} 0 {t0+30n+d3+te} {vdd} {t0+35n} {vdd} {t0+35n+te} 0
+ {t0+40n+d4} 0 {t0+40n+d4+te} {vdd} {t0+45n} {vdd} {t0+45n+te} 0
+ {t0+50n+d5} 0 {t0+50n+d5+te} {vdd} {t0+55n} {vdd} {t0+55n+te} 0
+ {t0+60n+d6} 0 {t0+60n+d6+te} {vdd} {t0+65n} {vdd} {t0+65n+te} 0
+ {t0+70n+d7} 0 {t0+70n+d7+te} {vdd} {t0+75n} {vdd} {t0+75n+te} 0
+ )
Rfb fbs fb 50
* the time step's bounds (bench elements on nodes of their own, touching no node of the IP; see the header):
* Nbp bounds the step to 20 ps from w0 before the earlier rising edge of each measured cycle (1 to 7) to w1 after
* the later, Nbc to 200 ps from the start to the hold's rise; elsewhere (the hold) the tran's largest step holds
Vbp nbp 0 pwl(0 0
+ {t0+10n+min(0,d1)-w0} 0 {t0+10n+min(0,d1)-w0+te} 1 {t0+10n+max(0,d1)+w1} 1 {t0+10n+max(0,d1)+w1+10p} 0
+ {t0+20n+min(0,d2)-w0} 0 {t0+20n+min(0,d2)-w0+te} 1 {t0+20n+max(0,d2)+w1} 1 {t0+20n+max(0,d2)+w1+10p} 0
+ {t0+30n+min(0,d3)-w0} 0 {t0+30n+min(0,d3)-w0+te} 1 {t0+30n+max(0,d3)+w1} 1 {t0+30n+max(0,d3)+w1+10p} 0
+ {t0+40n+min(0,d4)-w0} 0 {t0+40n+min(0,d4)-w0+te} 1 {t0+40n+max(0,d4)+w1} 1 {t0+40n+max(0,d4)+w1+10p} 0
+ {t0+50n+min(0,d5)-w0} 0 {t0+50n+min(0,d5)-w0+te} 1 {t0+50n+max(0,d5)+w1} 1 {t0+50n+max(0,d5)+w1+10p} 0
+ {t0+60n+min(0,d6)-w0} 0 {t0+60n+min(0,d6)-w0+te} 1 {t0+60n+max(0,d6)+w1} 1 {t0+60n+max(0,d6)+w1+10p} 0
+ {t0+70n+min(0,d7)-w0} 0 {t0+70n+min(0,d7)-w0+te} 1 {t0+70n+max(0,d7)+w1} 1 {t0+70n+max(0,d7)+w1+10p} 0
+ )
Nbp nbp sb_pulse
Vbc nbc 0 pwl(0 1 {thold} 1 {thold+10p} 0)
Nbc nbc sb_cycle
*------------------------------------------------------------ DUT
Xpfd ref fb up upb dn dnb vdd12 0 pfd
Xbias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xcpi up upb dn dnb hold vint_cp ib_int vdd12i 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop_cp vcm ib_prop vdd12p 0 cp_prop
Vmi vint_cp vint 0
Vmp vprop_cp vprop 0
Vsi vdd12 vdd12i 0
Vsp vdd12 vdd12p 0
Xlf vint vprop vcm 0 lf
*------------------------------------------------------------ loads
* the pfd's outputs run about 100 um to the two pumps
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f
* the bias block's other outputs: ring and v2i sinks into diode-like loads, vbcs on one unit tail
Vlr vdd25 ib_ring 1.0
Vlv vdd25 ib_v2i 1.0
XQt ct vbcs et 0 npn13G2v Nx=1
XREt et 0 0 rppd w=1u l=7.42u
Vct vdd25 ct 0.5
*------------------------------------------------------------ measures
* vint starts at vint0: held there for the DC operating point, then free
.ic v(vint)={vint0}
.option method=trap reltol=1e-4
.control
pre_shell openvaf $ROOT/benches/step_bound.va -o step_bound.osdi
pre_osdi step_bound.osdi
set wr_singlescale
set wr_vecnames
* ---- runs A (vint0 0.6 V, pc 8), B (0.3 V, pc 0), C (0.9 V, pc 15): cycles 0 to 7 and the hold;
*      then pc 1, 2, 4, 0 and 15 at 0.6 V: cycles 0 to 4 (fb +1, +2, -1 and -2 ns in cycles 1 to 4)
set hl = 0
set vh = 0
foreach run 1 2 3 4 5 6 7 8
  if $run = 1
    set code = 8
  end
  if $run = 2
    set code = 0
    alterparam vint0=0.3
  end
  if $run = 3
    set code = 15
    alterparam vint0=0.9
  end
  if $run = 4
    set code = 1
    alterparam vint0=0.6
    alterparam d1=1n
    alterparam d2=2n
    alterparam d3=-1n
    alterparam d4=-2n
    alterparam d5=0
    alterparam d6=0
    alterparam d7=0
  end
  if $run = 5
    set code = 2
  end
  if $run = 6
    set code = 4
  end
  if $run = 7
    set code = 0
  end
  if $run = 8
    set code = 15
  end
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  set s0 = "$&b0"
  set s1 = "$&b1"
  set s2 = "$&b2"
  set s3 = "$&b3"
  alterparam pc0v=$s0
  alterparam pc1v=$s1
  alterparam pc2v=$s2
  alterparam pc3v=$s3
  reset
  let t0 = const.t0c
  let th = const.tholdc
  if $run lt 4
    let nk = 8
    let tend = th + const.hleadc + const.hwinc
  else
    let nk = 5
    let tend = t0 + 47.5n
  end
  tran 1p $&tend 0 2n
  * a transient that stopped short of its end is no run
  let tt = time
  let nn = length(tt) - 1
  if tt[nn] < tend - 1p
    echo "Error: run $run's transient stopped at $&tt[nn] s, before its end"
    quit 1
  end
  * each cycle's charge, from 2.5 ns before its reference edge to 7.5 ns after: the trapezoid sum of the meter's
  * current over the solver's time points whose interval's middle lies in the window
  let mid = 0.5*(tt[1,nn] + tt[0,nn-1])
  let dt = tt[1,nn] - tt[0,nn-1]
  let iv = i(vmi)
  let ari = 0.5*dt*(iv[1,nn] + iv[0,nn-1])
  let iv = i(vmp)
  let arp = 0.5*dt*(iv[1,nn] + iv[0,nn-1])
  let k = 1
  while k < nk
    let ta = t0 - 2.5n + 10n*k
    let tb = ta + 10n
    let mk = (mid ge ta)*(mid lt tb)
    let qi{$&k} = mean(ari*mk)*nn
    let qp{$&k} = mean(arp*mk)*nn
    let k = k + 1
  end
  if $run lt 4
    let iup = (qi5-qi4)/1n
    let idn = (qi6-qi7)/1n
    let slope = (qi2-qi3)/0.2n
    let pslope = (qp2-qp3)/0.2n
    let pup = (qp5-qp4)/1n
    let pdn = (qp6-qp7)/1n
  else
    let pup = (qp2-qp1)/1n
    let pdn = (qp3-qp4)/1n
  end
  if $run = 2
    let ip_pc0_vint0p3_up_ua = pup*1e6
    let ip_pc0_vint0p3_dn_ua = pdn*1e6
    print ip_pc0_vint0p3_up_ua ip_pc0_vint0p3_dn_ua
  end
  if $run = 3
    let ip_pc15_vint0p9_up_ua = pup*1e6
    let ip_pc15_vint0p9_dn_ua = pdn*1e6
    print ip_pc15_vint0p9_up_ua ip_pc15_vint0p9_dn_ua
  end
  if $run ne 2
    if $run ne 3
      let ip_pc{$code}_up_ua = pup*1e6
      let ip_pc{$code}_dn_ua = pdn*1e6
      let ip_pc{$code}_ua = (pup+pdn)/2*1e6
      print ip_pc{$code}_up_ua ip_pc{$code}_dn_ua ip_pc{$code}_ua
    end
  end
  if $run lt 4
    * the hold: vint's slope from 20 ns after the hold's rise to the end, cp_int's mean current over the last
    * hwin, vprop's largest excursion from vcm over the last 20 ns
    let ha = th + const.hleadc
    let hv = tend - 20n
    let hs = th + 20n
    meas tran vh1 find v(vint) at=$&hs
    meas tran vh2 find v(vint) at=$&tend
    meas tran ihl avg i(vmi) from=$&ha to=$&tend
    let dvp = abs(v(vprop) - v(vcm))
    meas tran dvpm max dvp from=$&hv to=$&tend
    let leak = (vh2-vh1)/(tend-hs)*1e-3
    if abs(ihl*1e9) > abs($hl)
      let hn = ihl*1e9
      set hl = "$&hn"
    end
    if dvpm > $vh
      set vh = "$&dvpm"
    end
  end
  if $run = 1
    let vstart_a = v(vint)[0]
    let ii_0p6_up_ua = iup*1e6
    let ii_0p6_dn_ua = idn*1e6
    let iint_0p6_ua = (iup+idn)/2*1e6
    let mismatch_0p6_pct = (iup-idn)/(iup+idn)*200
    let offset_0p6_ps = -qi1/slope*1e12
    let prop_offset_0p6_ps = -qp1/pslope*1e12
    let iprop8_ua = (pup+pdn)/2*1e6
    let leak_0p6 = leak
    print vstart_a ii_0p6_up_ua ii_0p6_dn_ua iint_0p6_ua mismatch_0p6_pct offset_0p6_ps iprop8_ua
    print prop_offset_0p6_ps leak_0p6
    * power over cycles 1 to 7's windows (the pfd pulsing each cycle)
    let pa = t0 + 7.5n
    let pb = th
    meas tran pcpi avg i(vsi) from=$&pa to=$&pb
    meas tran pcpp avg i(vsp) from=$&pa to=$&pb
    let p_cpi_uw = pcpi*v(vdd12)[0]*1e6
    let p_cpp_uw = pcpp*v(vdd12)[0]*1e6
    print p_cpi_uw p_cpp_uw
    * steering: cycle 5's up pulse (fb +2 ns) and cycle 7's dn pulse (fb -2 ns)
    let v50 = 0.5*v(vdd12)[0]
    let tu = t0 + 50n - 0.5n
    let tw = t0 + 70n - 2.5n
    meas tran tg1 when v(up)=v50 rise=1 td=$&tu
    meas tran tg2 when v(xcpp.gpi)=v50 fall=1 td=$&tu
    meas tran tg3 when v(xcpp.gpdum)=v50 rise=1 td=$&tu
    meas tran tg4 when v(up)=v50 fall=1 td=$&tu
    meas tran tg5 when v(xcpp.gpi)=v50 rise=1 td=$&tu
    meas tran tg6 when v(xcpp.gpdum)=v50 fall=1 td=$&tu
    meas tran tg7 when v(dn)=v50 rise=1 td=$&tw
    meas tran tg8 when v(xcpp.gni)=v50 rise=1 td=$&tw
    meas tran tg9 when v(xcpp.gndum)=v50 fall=1 td=$&tw
    meas tran tg10 when v(dn)=v50 fall=1 td=$&tw
    meas tran tg11 when v(xcpp.gni)=v50 fall=1 td=$&tw
    meas tran tg12 when v(xcpp.gndum)=v50 rise=1 td=$&tw
    let sk = vector(4)
    let sk[0] = abs(tg2-tg3)
    let sk[1] = abs(tg5-tg6)
    let sk[2] = abs(tg8-tg9)
    let sk[3] = abs(tg11-tg12)
    let prop_steer_skew_ps = vecmax(sk)*1e12
    let dl = vector(8)
    let dl[0] = tg2-tg1
    let dl[1] = tg3-tg1
    let dl[2] = tg5-tg4
    let dl[3] = tg6-tg4
    let dl[4] = tg8-tg7
    let dl[5] = tg9-tg7
    let dl[6] = tg11-tg10
    let dl[7] = tg12-tg10
    let prop_drive_ps = vecmax(dl)*1e12
    print prop_steer_skew_ps prop_drive_ps
    set sv_off = "$&offset_0p6_ps"
    set sv_iint = "$&iint_0p6_ua"
  end
  if $run = 2
    let vstart_b = v(vint)[0]
    let ii_0p3_up_ua = iup*1e6
    let ii_0p3_dn_ua = idn*1e6
    let iint_0p3_ua = (iup+idn)/2*1e6
    let mismatch_0p3_pct = (iup-idn)/(iup+idn)*200
    let offset_0p3_ps = -qi1/slope*1e12
    let prop_offset_0p3_ps = -qp1/pslope*1e12
    let leak_0p3 = leak
    print vstart_b ii_0p3_up_ua ii_0p3_dn_ua iint_0p3_ua mismatch_0p3_pct offset_0p3_ps
    print prop_offset_0p3_ps leak_0p3
  end
  if $run = 3
    let vstart_c = v(vint)[0]
    let ii_0p9_up_ua = iup*1e6
    let ii_0p9_dn_ua = idn*1e6
    let iint_0p9_ua = (iup+idn)/2*1e6
    let mismatch_0p9_pct = (iup-idn)/(iup+idn)*200
    let offset_0p9_ps = -qi1/slope*1e12
    let prop_offset_0p9_ps = -qp1/pslope*1e12
    let leak_0p9 = leak
    print vstart_c ii_0p9_up_ua ii_0p9_dn_ua iint_0p9_ua mismatch_0p9_pct offset_0p9_ps
    print prop_offset_0p9_ps leak_0p9
  end
  if $run = 7
    let iprop0_ua = (pup+pdn)/2*1e6
    print iprop0_ua
  end
  if $run = 8
    let iprop15_ua = (pup+pdn)/2*1e6
    print iprop15_ua
  end
end
let ii_hold_na = $hl
let hold_leak_mv_us = $hl*1e-9/69.6p*1e-3
let hold_vprop_mv = $vh*1e3
let offset_ps = $sv_off
let iint_ua = $sv_iint
print iint_ua offset_ps ii_hold_na hold_leak_mv_us hold_vprop_mv
* the simulator's CPU time so far, as sim_cpu_s (benches/ngspice_cpu.sh), for the README's table of the benches' time
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
