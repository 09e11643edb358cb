// loop_wrap: opphase_ctrl as the loop bench runs it through d_cosim (Icarus), in the transistor run and in the
// model's run on the same timeline
//
// One input vector and one output vector (d_cosim maps the deck's bit lists onto them, the highest bit first):
//   din  [12:0] = {q[9:0], ref_in, rst_n, clk}                                (din[0] = clk = fb)
//   dout [27:0] = {out_en[9:0], cal_fail, lor, lol, lock, tap[3:0], force, hold, pc[3:0], band[2:0], bias_en}
//                                                                             (dout[0] = bias_en)
// 28 outputs: d_cosim with Icarus stalls at t = 0 with more than 32 (the model page's traps), so there is no
// register port here; each of the ten enables has its own bit, as each drives its own output buffer.
// The logic is the product's module with its own defaults but one: CTRL_RESET, the control register's reset
// value, which the run sets at compile time (iverilog -P loop_wrap.CTRL_RESET=...). With its bit 0 set the logic
// leaves reset in its preset mode (band and pc from the register, force and hold low: the loop closed), the
// state a write of CTRL with bit 0 would give, through the same register and the same state machine.
`timescale 1ps/1fs

module loop_wrap #(
  parameter logic [15:0] CTRL_RESET = 16'h0840
) (
  input  logic [12:0] din,
  output logic [27:0] dout
);
  logic clk, rst_n, ref_in;
  logic [9:0] q;
  assign clk = din[0];
  assign rst_n = din[1];
  assign ref_in = din[2];
  assign q = din[12:3];

  logic [15:0] reg_rdata;
  logic bias_en, hold, force_o, lock, lol, lor, cal_fail;
  logic [2:0] band;
  logic [3:0] pc, tap;
  logic [9:0] out_en;

  opphase_ctrl #(.CTRL_RESET(CTRL_RESET)) u_ctrl (
    .clk(clk), .rst_n(rst_n), .ref_in(ref_in), .q(q),
    .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .band(band), .pc(pc), .hold(hold), .\force (force_o), .tap(tap), .out_en(out_en),
    .lock(lock), .lol(lol), .lor(lor), .cal_fail(cal_fail)
  );

  assign dout = {out_en, cal_fail, lor, lol, lock, tap, force_o, hold, pc, band, bias_en};
endmodule
