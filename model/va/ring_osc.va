// ring_osc: the ring oscillator of the loop model (the five-stage CML ring, its V-to-Is and its band switch)
//
// A phase integrator in continuous time: the phase in cycles is the integral of the frequency, and every
// output is a plain function of the phase (no cross, timer, transition, idtmod or absdelay, which OpenVAF
// compiles but gets wrong).
//   band  b = b0 + 2 b1 + 4 b2 (inputs above half of vlog read as 1); code 0 the fastest band
//   veff  = vint + rprop (vprop - vcm): the proportional path moves the ring as rprop volts of vint a volt
//           (both V-to-Is sum into the ring's tail: K_prop = rprop x K_int wherever the ring is)
//   f     = F_b(veff) en, F_b(v) = c0_b + c1_b (v - vc) + c2_b (v - vc)^2 for v in vlo .. vhi (the ring
//           bench's range), held at its end values outside it (the model knows the ring only there);
//           en = bias_en read as 0..1 (no bias: the ring stops)
//   phi   = fnom t + ph0 + idt(f - fnom)   (cycles; the integral of the offset keeps the state small)
//   dk    = vmid + vamp tanh(s sin(2 pi (phi - k/10))): sampler k's input pk - p(k+5) as a level about
//           vmid, high while the ring's phase lies in (k, k+5) tenths; d(k+5) is the complement of dk.
//           s = sharp for d0 and d5 (p0/p5 also clock the divider, whose edges the simulator's step control
//           then resolves), soft for the others (only their sign at a reference edge counts)
//   pherr = ph0 + idt(f - fnom): the ring's phase less fnom t, in cycles (for measurement); ph0 its start
//   fghz  = f / 1e9
//   known: -1 (every band's curve given) or the one band whose curve was measured (a set of parameters from a
//           bench that measured that band alone: the loop bench's pre-stage). With known >= 0 every other band's
//           curve is no curve (its parameters are 0, and the ring stops there), and the module refuses it: while
//           the band bits and bias_en are clearly at their levels (within 0.1 vlog of a rail) and the band read is
//           another from 1 ns on (the first steps iterate from every node at 0 V), it prints "ring_osc: refused" at each evaluation, which the model's runs fail on
//           (model/loopmodel.py, check_log). Nothing of a band that was not measured is made up
`include "disciplines.vams"
`include "constants.vams"

module ring_osc(vint, vprop, vcm, b0, b1, b2, en, d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, pherr, fghz);
inout vint, vprop, vcm, b0, b1, b2, en, d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, pherr, fghz;
electrical vint, vprop, vcm, b0, b1, b2, en, d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, pherr, fghz;

parameter real fnom = 2.0e9;
parameter real ph0 = 0;
parameter real vc = 0.6;
parameter real vlo = 0.3;
parameter real vhi = 0.9;
parameter real rprop = 0.34;
parameter real vlog = 1.2;
parameter real vmid = 0.6;
parameter real vamp = 0.6;
parameter real sharp = 8;
parameter real soft = 1;
parameter integer known = -1;
parameter real c0_0 = 3.0e9;  parameter real c1_0 = 0.9e9;  parameter real c2_0 = 0;
parameter real c0_1 = 2.7e9;  parameter real c1_1 = 0.9e9;  parameter real c2_1 = 0;
parameter real c0_2 = 2.4e9;  parameter real c1_2 = 0.9e9;  parameter real c2_2 = 0;
parameter real c0_3 = 2.2e9;  parameter real c1_3 = 0.9e9;  parameter real c2_3 = 0;
parameter real c0_4 = 2.0e9;  parameter real c1_4 = 0.9e9;  parameter real c2_4 = 0;
parameter real c0_5 = 1.8e9;  parameter real c1_5 = 0.9e9;  parameter real c2_5 = 0;
parameter real c0_6 = 1.6e9;  parameter real c1_6 = 0.9e9;  parameter real c2_6 = 0;
parameter real c0_7 = 1.4e9;  parameter real c1_7 = 0.9e9;  parameter real c2_7 = 0;

real band, c0, c1, c2, veff, vv, f, fb, enr, ph, th, clear;

analog begin
  band = (V(b0) > 0.5*vlog ? 1 : 0) + (V(b1) > 0.5*vlog ? 2 : 0) + (V(b2) > 0.5*vlog ? 4 : 0);
  c0 = c0_0; c1 = c1_0; c2 = c2_0;
  if (band > 0.5) begin c0 = c0_1; c1 = c1_1; c2 = c2_1; end
  if (band > 1.5) begin c0 = c0_2; c1 = c1_2; c2 = c2_2; end
  if (band > 2.5) begin c0 = c0_3; c1 = c1_3; c2 = c2_3; end
  if (band > 3.5) begin c0 = c0_4; c1 = c1_4; c2 = c2_4; end
  if (band > 4.5) begin c0 = c0_5; c1 = c1_5; c2 = c2_5; end
  if (band > 5.5) begin c0 = c0_6; c1 = c1_6; c2 = c2_6; end
  if (band > 6.5) begin c0 = c0_7; c1 = c1_7; c2 = c2_7; end
  if (known >= 0) begin
    clear = (abs(V(b0) - 0.5*vlog) > 0.4*vlog) && (abs(V(b1) - 0.5*vlog) > 0.4*vlog)
            && (abs(V(b2) - 0.5*vlog) > 0.4*vlog) && (V(en) > 0.9*vlog);
    if ($abstime > 1e-9 && clear && abs(band - known) > 0.5)
      $strobe("ring_osc: refused: band %g has no measured curve (only band %d was measured)", band, known);
  end
  veff = V(vint) + rprop*(V(vprop) - V(vcm));
  vv = veff;
  if (vv < vlo) vv = vlo;
  if (vv > vhi) vv = vhi;
  fb = c0 + c1*(vv - vc) + c2*(vv - vc)*(vv - vc);
  enr = 0.5 + 0.5*tanh(20*(V(en)/vlog - 0.5));
  f = fb*enr;
  if (f < 0) f = 0;
  ph = ph0 + idt(f - fnom, 0);
  V(pherr) <+ ph;
  V(fghz) <+ f*1e-9;
  th = 2*`M_PI*(ph + fnom*$abstime);
  V(d0) <+ vmid + vamp*tanh(sharp*sin(th));
  V(d1) <+ vmid + vamp*tanh(soft*sin(th - 0.1*2*`M_PI));
  V(d2) <+ vmid + vamp*tanh(soft*sin(th - 0.2*2*`M_PI));
  V(d3) <+ vmid + vamp*tanh(soft*sin(th - 0.3*2*`M_PI));
  V(d4) <+ vmid + vamp*tanh(soft*sin(th - 0.4*2*`M_PI));
  V(d5) <+ vmid - vamp*tanh(sharp*sin(th));
  V(d6) <+ vmid - vamp*tanh(soft*sin(th - 0.1*2*`M_PI));
  V(d7) <+ vmid - vamp*tanh(soft*sin(th - 0.2*2*`M_PI));
  V(d8) <+ vmid - vamp*tanh(soft*sin(th - 0.3*2*`M_PI));
  V(d9) <+ vmid - vamp*tanh(soft*sin(th - 0.4*2*`M_PI));
end
endmodule
