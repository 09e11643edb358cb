// A stand-in for opphase_ctrl with opphase_ctrl's ports whose `lol` flop has no reset and whose pc[3] is
// left undriven: the reset bench must count 2 unknown output bits. A test input, not a design.
module opphase_ctrl (
  input  logic        clk, rst_n, ref_in,
  input  logic [9:0]  q,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic [2:0]  band,
  output logic [3:0]  pc,
  output logic        hold, \force ,
  output logic [3:0]  tap,
  output logic [9:0]  out_en,
  output logic        lock, lol, lor, cal_fail
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reg_rdata, bias_en, band, pc[2:0], hold, \force , tap, out_en, lock, lor, cal_fail} <= '0;
    else        {reg_rdata, bias_en, band, pc[2:0], hold, \force , tap, out_en, lock, lor, cal_fail} <= '0;
  always_ff @(posedge clk) if (reg_we) lol <= reg_wdata[0];
endmodule
