// opphase_ctrl's nets and the instance `dut`, for the logic's benches (the reset bench and the unit bench).
// The including bench drives clk, rst_n, ref_in, q and the register port, and reads the rest.
  logic clk = 1'b0, ref_in = 1'b0, rst_n;
  logic [9:0] q = 10'h01F;          // a valid code (phase 4)
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic bias_en, hold, force_o, lock, lol, lor, cal_fail;
  logic [2:0] band;
  logic [3:0] pc, tap;
  logic [9:0] out_en;

  opphase_ctrl dut (.clk(clk), .rst_n(rst_n), .ref_in(ref_in), .q(q), .reg_we(reg_we), .reg_addr(reg_addr),
                    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en), .band(band), .pc(pc),
                    .hold(hold), .\force (force_o), .tap(tap), .out_en(out_en), .lock(lock), .lol(lol),
                    .lor(lor), .cal_fail(cal_fail));
