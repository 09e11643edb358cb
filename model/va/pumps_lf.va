// pumps_lf: the two charge pumps and the loop filter of the loop model (cp_int, cp_prop, lf)
//
// up, dn, hold and pc0..pc3 are logic levels (0 .. vlog), read as smooth shares 0..1 so that a pump's charge
// is its current times the level's width at half of vlog (the edges of the bridges are symmetric).
//   cp_int:  into vint  iiu(vint) u - iid(vint) d + iov(vint) u d (hold: 0, and the pump's hold leakage ileak
//            in its place); iiu, iid and iov are the parabolas through their values at vint 0.3, 0.6 and 0.9 V
//            (vint held to that range for the parabola): iiu and iid the pump bench's up and dn currents, iov
//            the current added while both are on (the pfd's overlap), which puts the model's static phase
//            offset where the pump bench's offset_0pN_ps is (model/params.py, overlap_current)
//   cp_prop: into vprop ipu(pc) u - ipd(pc) d, ipu(pc) = ipu0 + pc0 ipu1 + pc1 ipu2 + pc2 ipu4 + pc3 ipu8
//            and ipd likewise (hold: 0, the current returns to vcm)
//   compliance: each pump's current falls to 0 about vomin and vomax, over vsat. Design values, no bench's: the
//            pump bench measures cp_int at vint 0.3 to 0.9 V and cp_prop at vcm +- 0.2 V (the pumps' stated
//            ranges, blocks/cp_int.sp and cp_prop.sp), and nothing beyond; vomin 0.25 V and vomax 0.95 V put the
//            fall 0.05 V outside vint's range (0.15 V outside vprop's) and vsat 0.01 V keeps it there (the
//            current is within 5e-5 of the bench's at 0.3 and 0.9 V), so that inside the measured ranges the
//            pumps are the bench's. The fall acts only on a node outside its measured range: vint in the cold
//            start's start from 0 V, before the logic forces a tap, or a node run to a rail
//   lf:      cint from vint to ground; rp parallel cp from vprop to vcm
//   known_pc: -1 (cp_prop's pc = 0 current and each bit's weight given) or the one code whose currents were
//            measured (the loop bench's pre-stage measures cp_prop at the calibration's pc alone): then ipu0 and
//            ipd0 are that code's currents, the bits' weights are not used, and any other code is refused (while
//            the pc bits are clearly at their levels the module prints "pumps_lf: refused", which the model's runs
//            fail on). hold_known: 1, or 0 when the hold leakage was not measured: then hold is refused (printed
//            while hold is above 0.9 vlog) and ileak is not used
`include "disciplines.vams"

module pumps_lf(up, dn, hold, pc0, pc1, pc2, pc3, vint, vprop, vcm);
inout up, dn, hold, pc0, pc1, pc2, pc3, vint, vprop, vcm;
electrical up, dn, hold, pc0, pc1, pc2, pc3, vint, vprop, vcm;

parameter real vlog = 1.2;
parameter real iiu3 = 20e-6;
parameter real iiu6 = 20e-6;
parameter real iiu9 = 20e-6;
parameter real iid3 = 20e-6;
parameter real iid6 = 20e-6;
parameter real iid9 = 20e-6;
parameter real ileak = 0;
parameter real iov3 = 0;
parameter real iov6 = 0;
parameter real iov9 = 0;
parameter real ipu0 = 16e-6;
parameter real ipu1 = 4e-6;
parameter real ipu2 = 8e-6;
parameter real ipu4 = 16e-6;
parameter real ipu8 = 32e-6;
parameter real ipd0 = 16e-6;
parameter real ipd1 = 4e-6;
parameter real ipd2 = 8e-6;
parameter real ipd4 = 16e-6;
parameter real ipd8 = 32e-6;
parameter real cint = 69.6e-12;
parameter real rp = 12.2e3;
parameter real cp = 1.52e-12;
parameter real vomin = 0.25;
parameter real vomax = 0.95;
parameter real vsat = 0.01;
parameter integer known_pc = -1;
parameter integer hold_known = 1;

real vi, x, iiu, iid, iov, u, d, h, run, b0, b1, b2, b3, ipu, ipd, su, sd, spu, spd, code, clear;

analog begin
  vi = V(vint);
  if (vi < 0.3) vi = 0.3;
  if (vi > 0.9) vi = 0.9;
  x = (vi - 0.6)/0.3;
  iiu = iiu6 + 0.5*(iiu9 - iiu3)*x + 0.5*(iiu9 + iiu3 - 2*iiu6)*x*x;
  iid = iid6 + 0.5*(iid9 - iid3)*x + 0.5*(iid9 + iid3 - 2*iid6)*x*x;
  iov = iov6 + 0.5*(iov9 - iov3)*x + 0.5*(iov9 + iov3 - 2*iov6)*x*x;
  u = V(up)/vlog;   if (u < 0) u = 0;  if (u > 1) u = 1;
  d = V(dn)/vlog;   if (d < 0) d = 0;  if (d > 1) d = 1;
  h = 0.5 + 0.5*tanh(20*(V(hold)/vlog - 0.5));
  run = 1 - h;
  b0 = 0.5 + 0.5*tanh(20*(V(pc0)/vlog - 0.5));
  b1 = 0.5 + 0.5*tanh(20*(V(pc1)/vlog - 0.5));
  b2 = 0.5 + 0.5*tanh(20*(V(pc2)/vlog - 0.5));
  b3 = 0.5 + 0.5*tanh(20*(V(pc3)/vlog - 0.5));
  ipu = ipu0 + b0*ipu1 + b1*ipu2 + b2*ipu4 + b3*ipu8;
  ipd = ipd0 + b0*ipd1 + b1*ipd2 + b2*ipd4 + b3*ipd8;
  if (known_pc >= 0) begin
    ipu = ipu0;
    ipd = ipd0;
    code = (V(pc0) > 0.5*vlog ? 1 : 0) + (V(pc1) > 0.5*vlog ? 2 : 0) + (V(pc2) > 0.5*vlog ? 4 : 0)
         + (V(pc3) > 0.5*vlog ? 8 : 0);
    clear = (abs(V(pc0) - 0.5*vlog) > 0.4*vlog) && (abs(V(pc1) - 0.5*vlog) > 0.4*vlog)
            && (abs(V(pc2) - 0.5*vlog) > 0.4*vlog) && (abs(V(pc3) - 0.5*vlog) > 0.4*vlog);
    if ($abstime > 1e-9 && clear && abs(code - known_pc) > 0.5)
      $strobe("pumps_lf: refused: pc %g has no measured currents (only pc %d was measured)", code, known_pc);
  end
  if ($abstime > 1e-9 && hold_known == 0 && V(hold) > 0.9*vlog)
    $strobe("pumps_lf: refused: hold, whose leakage was not measured");
  su = 0.5 + 0.5*tanh((vomax - V(vint))/vsat);
  sd = 0.5 + 0.5*tanh((V(vint) - vomin)/vsat);
  spu = 0.5 + 0.5*tanh((vomax - V(vprop))/vsat);
  spd = 0.5 + 0.5*tanh((V(vprop) - vomin)/vsat);
  I(vint) <+ -run*(iiu*u*su - iid*d*sd + iov*u*d*su*sd) - h*ileak;
  I(vint) <+ ddt(cint*V(vint));
  I(vprop) <+ -run*(ipu*u*spu - ipd*d*spd);
  I(vprop, vcm) <+ V(vprop, vcm)/rp + ddt(cp*V(vprop, vcm));
end
endmodule
