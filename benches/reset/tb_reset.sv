// tb_reset: the reset test of opphase_ctrl in Icarus. rst_n goes from unknown (power-up) to 0 at 1 ns and stays
// low for 20 clk periods with clk (100 MHz, 40% high, as the divider gives it), ref_in (100 MHz, 1.7 ns after
// clk) and every other input at a known level; then it is released. From 5 ns after rst_n falls to 300 clk
// periods after the release, every output bit is checked for X or Z at each edge of clk and midway between;
// reg_addr walks through all sixteen registers after the release so that every read path is seen. A bit seen
// unknown once counts once. Prints `reset_unknown = N` (N of the 45 output bits) and `reset.checks = C`
// (the checks made), then `reset.end = 1`. About 0.1 s of Icarus.
`timescale 1ns/1ps
module tb_reset;
  `include "dut.svh"

  always begin
    #4 clk = 1'b0;
    #6 clk = 1'b1;
  end
  initial begin
    #1.7;
    forever #5 ref_in = ~ref_in;
  end

  logic [44:0] outs, seen;
  assign outs = {reg_rdata, bias_en, band, pc, hold, force_o, tap, out_en, lock, lol, lor, cal_fail};
  integer checks = 0, n = 0, k;
  logic checking = 1'b0;

  task automatic check;
    for (k = 0; k < 45; k++)
      if (outs[k] === 1'bx || outs[k] === 1'bz) seen[k] = 1'b1;
    checks = checks + 1;
  endtask

  always @(posedge clk or negedge clk) if (checking) begin
    check();
    #2.5 check();
  end

  initial begin
    seen = '0;
    #1 rst_n = 1'b0;
    #5 checking = 1'b1;
    repeat (20) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    for (int a = 0; a < 16; a++) begin
      @(posedge clk); #1 reg_addr = 4'(a);
      repeat (3) @(posedge clk);
    end
    repeat (300 - 20 - 64) @(posedge clk);
    #1 checking = 1'b0;
    for (k = 0; k < 45; k++) n = n + seen[k];
    $display("reset_unknown = %0d", n);
    $display("reset.checks = %0d", checks);
    $display("reset.end = 1");
    $finish;
  end
endmodule
