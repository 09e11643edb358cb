* pfd: transfer of the phase-frequency detector (up width less dn width against the input time
* difference), its reset pulse, up/upb and dn/dnb alignment, the dead zone and the frequency detector
*
* Method. ref and fb stand for refbuf's and div5's outputs: 100 MHz sources behind 50 Ohm with 60 ps edges
* (logic-level edges, as those blocks give them). The pfd drives its real
* next stages, cp_int and cp_prop (with the bias block and the loop filter), through 10 fF of wire on
* each output. Run 1: cycle 0 has ref and fb together (any power-up state ends there); cycle k = 1..11
* has fb delayed by ok: -2, -1, -0.5, -0.1, -0.01, 0, +0.01, +0.1, +0.5, +1, +2 ns. For each cycle the
* input time difference is measured at the pfd's pins (fb rise less ref rise, at vdd/2) and the widths
* of up and dn at vdd/2; err_X_ps = (up width - dn width) - input difference, X the nominal offset in ps
* (m: fb early). lin_err_ps is the largest |err| over -2..+2 ns.
* dead_zone_ps: input span around zero lost by the output, 2*10 ps less the output change between the
* -10 ps and +10 ps cycles (0 when the transfer has unit gain through zero; a dead zone of D ps shows
* as about D). up_ps and dn_ps: both pulse widths with the inputs in phase; reset_ps the width of the
* internal reset (rst above vdd/2) then. reset_delay_ps: the width of the up-and-dn overlap pulse with the
* inputs in phase (cycle 6), from the later of the two rising vdd/2 crossings to the earlier falling one: the
* time both pumps are on at zero phase error, for the loop model. skew_ps: the largest time between the
* vdd/2 crossings of up and upb, and of dn and dnb, on either edge, in phase. ref_up_ps and fb_dn_ps: in
* phase (cycle 6), ref's rising vdd/2 crossing at the pfd's pin to up's, and fb's to dn's (the pfd's clock to
* output delay, for the loop model's flip-flops).
* Run 2 (frequency detector): ref at 100 MHz, fb at 80 MHz, then ref at 80 MHz and fb at 100 MHz, 130 ns
* each: fd_ref_fast_pct and fd_fb_fast_pct are the mean of up less the mean of dn from 50 to 130 ns,
* in % of vdd (positive: the pfd asks for more frequency).
* p_pfd_uw: the pfd's mean power from vdd12 (its own 0 V meter) over run 1, 10 to 120 ns (both inputs at
* 100 MHz, the pfd and its output drivers switching each cycle into the pumps).
* Time: about 2.5 minutes of one core at each corner (signoff sim, 2026-12-19).
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param te=60p fr=100meg ff=100meg run2=0
.param vh1={vdd*(1-run2)}
.param o1=-2n o2=-1n o3=-0.5n o4=-0.1n o5=-0.01n o6=0 o7=0.01n o8=0.1n o9=0.5n o10=1n o11=2n
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vhold hold 0 0
Vpc0 pc0 0 0
Vpc1 pc1 0 0
Vpc2 pc2 0 0
Vpc3 pc3 0 {vdd}
* reference: rising at 2.5 ns + k*10 ns (run 2: at 1/fr)
Vref refs 0 pulse(0 {vdd} 2.5n {te} {te} {0.5/fr-te} {1/fr})
Rref refs ref 50
* feedback, run 1: cycle 0 in phase, cycle k delayed by ok
Vfb fbs 0 pwl(0 0
+ {2.5n} 0 {2.5n+te} {vh1} {7.5n} {vh1} {7.5n+te} 0
+ {12.5n+o1} 0 {12.5n+o1+te} {vh1} {17.5n+o1} {vh1} {17.5n+o1+te} 0
+ {22.5n+o2} 0 {22.5n+o2+te} {vh1} {27.5n+o2} {vh1} {27.5n+o2+te} 0
+ {32.5n+o3} 0 {32.5n+o3+te} {vh1} {37.5n+o3} {vh1} {37.5n+o3+te} 0
+ {42.5n+o4} 0 {42.5n+o4+te} {vh1} {47.5n+o4} {vh1} {47.5n+o4+te} 0
+ {52.5n+o5} 0 {52.5n+o5+te} {vh1} {57.5n+o5} {vh1} {57.5n+o5+te} 0
+ {62.5n+o6} 0 {62.5n+o6+te} {vh1} {67.5n+o6} {vh1} {67.5n+o6+te} 0
+ {72.5n+o7} 0 {72.5n+o7+te} {vh1} {77.5n+o7} {vh1} {77.5n+o7+te} 0
+ {82.5n+o8} 0 {82.5n+o8+te} {vh1} {87.5n+o8} {vh1} {87.5n+o8+te} 0
+ {92.5n+o9} 0 {92.5n+o9+te} {vh1} {97.5n+o9} {vh1} {97.5n+o9+te} 0
+ {102.5n+o10} 0 {102.5n+o10+te} {vh1} {107.5n+o10} {vh1} {107.5n+o10+te} 0
+ {112.5n+o11} 0 {112.5n+o11+te} {vh1} {117.5n+o11} {vh1} {117.5n+o11+te} 0
+ )
* feedback, run 2: a free-running pulse at ff (Vfb2 is 0 in run 1, Vfb is 0 in run 2)
Vfb2 fbs2 fbs pulse(0 {run2*vdd} 2.5n {te} {te} {0.5/ff-te} {1/ff})
Rfb fbs2 fb 50
*------------------------------------------------------------ DUT
Xpfd ref fb up upb dn dnb vdd12f 0 pfd
Vsf vdd12 vdd12f 0
*------------------------------------------------------------ loads
* the pumps, with what they need: the bias block (ib_int, ib_prop, vcm) and the loop filter
Xbias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xcpi up upb dn dnb hold vint ib_int vdd12 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 0 cp_prop
Xlf vint vprop vcm 0 lf
Vlr vdd25 ib_ring 1.0
Vlv vdd25 ib_v2i 1.0
* about 100 um of wire from the pfd to the pumps on each output
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f
.ic v(vint)=0.6
*------------------------------------------------------------ measures
.option method=trap reltol=1e-4
.control
* ---- run 1: transfer
tran 1p 120n 0 20p
let v50 = 0.5*v(vdd12)[0]
meas tran tr1 when v(ref)=$&v50 rise=1 td=9.5n
meas tran tf1 when v(fb)=$&v50 rise=1 td=9.5n
meas tran wu1 trig v(up) val=$&v50 rise=1 td=9.5n targ v(up) val=$&v50 fall=1 td=9.5n
meas tran wd1 trig v(dn) val=$&v50 rise=1 td=9.5n targ v(dn) val=$&v50 fall=1 td=9.5n
let d1 = (tf1-tr1)*1e12
let err_m2000_ps = (wu1-wd1)*1e12 - d1
meas tran tr2 when v(ref)=$&v50 rise=1 td=19.5n
meas tran tf2 when v(fb)=$&v50 rise=1 td=19.5n
meas tran wu2 trig v(up) val=$&v50 rise=1 td=19.5n targ v(up) val=$&v50 fall=1 td=19.5n
meas tran wd2 trig v(dn) val=$&v50 rise=1 td=19.5n targ v(dn) val=$&v50 fall=1 td=19.5n
let d2 = (tf2-tr2)*1e12
let err_m1000_ps = (wu2-wd2)*1e12 - d2
meas tran tr3 when v(ref)=$&v50 rise=1 td=29.5n
meas tran tf3 when v(fb)=$&v50 rise=1 td=29.5n
meas tran wu3 trig v(up) val=$&v50 rise=1 td=29.5n targ v(up) val=$&v50 fall=1 td=29.5n
meas tran wd3 trig v(dn) val=$&v50 rise=1 td=29.5n targ v(dn) val=$&v50 fall=1 td=29.5n
let d3 = (tf3-tr3)*1e12
let err_m500_ps = (wu3-wd3)*1e12 - d3
meas tran tr4 when v(ref)=$&v50 rise=1 td=39.5n
meas tran tf4 when v(fb)=$&v50 rise=1 td=39.5n
meas tran wu4 trig v(up) val=$&v50 rise=1 td=39.5n targ v(up) val=$&v50 fall=1 td=39.5n
meas tran wd4 trig v(dn) val=$&v50 rise=1 td=39.5n targ v(dn) val=$&v50 fall=1 td=39.5n
let d4 = (tf4-tr4)*1e12
let err_m100_ps = (wu4-wd4)*1e12 - d4
meas tran tr5 when v(ref)=$&v50 rise=1 td=49.5n
meas tran tf5 when v(fb)=$&v50 rise=1 td=49.5n
meas tran wu5 trig v(up) val=$&v50 rise=1 td=49.5n targ v(up) val=$&v50 fall=1 td=49.5n
meas tran wd5 trig v(dn) val=$&v50 rise=1 td=49.5n targ v(dn) val=$&v50 fall=1 td=49.5n
let d5 = (tf5-tr5)*1e12
let err_m10_ps = (wu5-wd5)*1e12 - d5
meas tran tr6 when v(ref)=$&v50 rise=1 td=59.5n
meas tran tf6 when v(fb)=$&v50 rise=1 td=59.5n
meas tran wu6 trig v(up) val=$&v50 rise=1 td=59.5n targ v(up) val=$&v50 fall=1 td=59.5n
meas tran wd6 trig v(dn) val=$&v50 rise=1 td=59.5n targ v(dn) val=$&v50 fall=1 td=59.5n
let d6 = (tf6-tr6)*1e12
let err_0_ps = (wu6-wd6)*1e12 - d6
meas tran tr7 when v(ref)=$&v50 rise=1 td=69.5n
meas tran tf7 when v(fb)=$&v50 rise=1 td=69.5n
meas tran wu7 trig v(up) val=$&v50 rise=1 td=69.5n targ v(up) val=$&v50 fall=1 td=69.5n
meas tran wd7 trig v(dn) val=$&v50 rise=1 td=69.5n targ v(dn) val=$&v50 fall=1 td=69.5n
let d7 = (tf7-tr7)*1e12
let err_p10_ps = (wu7-wd7)*1e12 - d7
meas tran tr8 when v(ref)=$&v50 rise=1 td=79.5n
meas tran tf8 when v(fb)=$&v50 rise=1 td=79.5n
meas tran wu8 trig v(up) val=$&v50 rise=1 td=79.5n targ v(up) val=$&v50 fall=1 td=79.5n
meas tran wd8 trig v(dn) val=$&v50 rise=1 td=79.5n targ v(dn) val=$&v50 fall=1 td=79.5n
let d8 = (tf8-tr8)*1e12
let err_p100_ps = (wu8-wd8)*1e12 - d8
meas tran tr9 when v(ref)=$&v50 rise=1 td=89.5n
meas tran tf9 when v(fb)=$&v50 rise=1 td=89.5n
meas tran wu9 trig v(up) val=$&v50 rise=1 td=89.5n targ v(up) val=$&v50 fall=1 td=89.5n
meas tran wd9 trig v(dn) val=$&v50 rise=1 td=89.5n targ v(dn) val=$&v50 fall=1 td=89.5n
let d9 = (tf9-tr9)*1e12
let err_p500_ps = (wu9-wd9)*1e12 - d9
meas tran tr10 when v(ref)=$&v50 rise=1 td=99.5n
meas tran tf10 when v(fb)=$&v50 rise=1 td=99.5n
meas tran wu10 trig v(up) val=$&v50 rise=1 td=99.5n targ v(up) val=$&v50 fall=1 td=99.5n
meas tran wd10 trig v(dn) val=$&v50 rise=1 td=99.5n targ v(dn) val=$&v50 fall=1 td=99.5n
let d10 = (tf10-tr10)*1e12
let err_p1000_ps = (wu10-wd10)*1e12 - d10
meas tran tr11 when v(ref)=$&v50 rise=1 td=109.5n
meas tran tf11 when v(fb)=$&v50 rise=1 td=109.5n
meas tran wu11 trig v(up) val=$&v50 rise=1 td=109.5n targ v(up) val=$&v50 fall=1 td=109.5n
meas tran wd11 trig v(dn) val=$&v50 rise=1 td=109.5n targ v(dn) val=$&v50 fall=1 td=109.5n
let d11 = (tf11-tr11)*1e12
let err_p2000_ps = (wu11-wd11)*1e12 - d11
let lin_err_ps = abs(err_m2000_ps)
foreach e err_m1000_ps err_m500_ps err_m100_ps err_m10_ps err_0_ps err_p10_ps err_p100_ps err_p500_ps err_p1000_ps err_p2000_ps
  if abs($e) > lin_err_ps
    let lin_err_ps = abs($e)
  end
end
let dead_zone_ps = (d7-d5) - ((wu7-wd7)-(wu5-wd5))*1e12
let up_ps = wu6*1e12
let dn_ps = wd6*1e12
meas tran trst trig v(xpfd.rst) val=$&v50 rise=1 td=59.5n targ v(xpfd.rst) val=$&v50 fall=1 td=59.5n
let reset_ps = trst*1e12
meas tran tu1 when v(up)=$&v50 rise=1 td=59.5n
meas tran tu2 when v(upb)=$&v50 fall=1 td=59.5n
meas tran tu3 when v(up)=$&v50 fall=1 td=59.5n
meas tran tu4 when v(upb)=$&v50 rise=1 td=59.5n
meas tran td1 when v(dn)=$&v50 rise=1 td=59.5n
meas tran td2 when v(dnb)=$&v50 fall=1 td=59.5n
meas tran td3 when v(dn)=$&v50 fall=1 td=59.5n
meas tran td4 when v(dnb)=$&v50 rise=1 td=59.5n
let sk = abs(vector(4))
let sk[0] = abs(tu1-tu2)
let sk[1] = abs(tu3-tu4)
let sk[2] = abs(td1-td2)
let sk[3] = abs(td3-td4)
let skew_ps = vecmax(sk)*1e12
let ton = tu1
if td1 > ton
  let ton = td1
end
let toff = tu3
if td3 < toff
  let toff = td3
end
let reset_delay_ps = (toff - ton)*1e12
let ref_up_ps = (tu1 - tr6)*1e12
let fb_dn_ps = (td1 - tf6)*1e12
meas tran ipfd avg i(vsf) from=10n to=120n
let p_pfd_uw = ipfd*v(vdd12)[0]*1e6
print lin_err_ps dead_zone_ps up_ps dn_ps reset_ps reset_delay_ps skew_ps p_pfd_uw
print ref_up_ps fb_dn_ps
print err_m2000_ps err_m1000_ps err_m500_ps err_m100_ps err_m10_ps err_0_ps err_p10_ps err_p100_ps err_p500_ps err_p1000_ps err_p2000_ps
set sv_lin = "$&lin_err_ps"
* ---- run 2: frequency detector
alterparam run2=1
alterparam ff=80meg
reset
tran 1p 130n 0 50p
meas tran mu avg v(up) from=50n to=130n
meas tran md avg v(dn) from=50n to=130n
let fd_ref_fast_pct = (mu-md)/v(vdd12)[0]*100
print fd_ref_fast_pct
set sv_fd1 = "$&fd_ref_fast_pct"
alterparam ff=100meg
alterparam fr=80meg
reset
tran 1p 130n 0 50p
meas tran mu avg v(up) from=50n to=130n
meas tran md avg v(dn) from=50n to=130n
let fd_fb_fast_pct = (mu-md)/v(vdd12)[0]*100
print fd_fb_fast_pct
.endc
.end
