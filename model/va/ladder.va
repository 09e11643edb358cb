// ladder: the bias block's vcm and its ladder that forces vint (bias, as the loop model sees it)
//   vcm:    vcmv behind rcm, ccm to ground
//   ladder: tap k = tap0 + 2 tap1 + 4 tap2 + 8 tap3 (inputs above half of vlog read as 1); while force (port frc) is
//           high, tap k's measured voltage vt_k drives vint through rth (the ladder's Thevenin resistance
//           and the force switch); force low: the switch leaks ioff into vint
//   known:  1, or 0 when the taps and rth were not measured (the loop bench's pre-stage, whose model runs never
//           force vint): then force is refused (printed as "ladder: refused" while force is above 0.9 vlog, which
//           the model's runs fail on), vt_k and rth are not used, and vint sees the leakage alone
`include "disciplines.vams"

module ladder(frc, tap0, tap1, tap2, tap3, vint, vcm);
inout frc, tap0, tap1, tap2, tap3, vint, vcm;
electrical frc, tap0, tap1, tap2, tap3, vint, vcm;

parameter real vlog = 1.2;
parameter real rth = 4e3;
parameter real ioff = 0;
parameter real vcmv = 0.6;
parameter real rcm = 2e3;
parameter real ccm = 10e-12;
parameter integer known = 1;
parameter real vt_0 = 0.375;  parameter real vt_1 = 0.405;  parameter real vt_2 = 0.435;  parameter real vt_3 = 0.465;
parameter real vt_4 = 0.495;  parameter real vt_5 = 0.525;  parameter real vt_6 = 0.555;  parameter real vt_7 = 0.585;
parameter real vt_8 = 0.615;  parameter real vt_9 = 0.645;  parameter real vt_10 = 0.675; parameter real vt_11 = 0.705;
parameter real vt_12 = 0.735; parameter real vt_13 = 0.765; parameter real vt_14 = 0.795; parameter real vt_15 = 0.825;

real k, vt, sw;

analog begin
  k = (V(tap0) > 0.5*vlog ? 1 : 0) + (V(tap1) > 0.5*vlog ? 2 : 0) + (V(tap2) > 0.5*vlog ? 4 : 0)
    + (V(tap3) > 0.5*vlog ? 8 : 0);
  vt = vt_0;
  if (k > 0.5) vt = vt_1;
  if (k > 1.5) vt = vt_2;
  if (k > 2.5) vt = vt_3;
  if (k > 3.5) vt = vt_4;
  if (k > 4.5) vt = vt_5;
  if (k > 5.5) vt = vt_6;
  if (k > 6.5) vt = vt_7;
  if (k > 7.5) vt = vt_8;
  if (k > 8.5) vt = vt_9;
  if (k > 9.5) vt = vt_10;
  if (k > 10.5) vt = vt_11;
  if (k > 11.5) vt = vt_12;
  if (k > 12.5) vt = vt_13;
  if (k > 13.5) vt = vt_14;
  if (k > 14.5) vt = vt_15;
  sw = 0.5 + 0.5*tanh(20*(V(frc)/vlog - 0.5));
  if (known) begin
    I(vint) <+ sw*(V(vint) - vt)/rth - (1 - sw)*ioff;
  end else begin
    I(vint) <+ -(1 - sw)*ioff;
    if ($abstime > 1e-9 && V(frc) > 0.9*vlog)
      $strobe("ladder: refused: force, with no measured taps");
  end
  I(vcm) <+ (V(vcm) - vcmv)/rcm + ddt(ccm*V(vcm));
end
endmodule
