// tb_lor: opphase_lor alone, fed with the Gray count as opphase_mpd_acc samples it, on a known reference.
//
// clk has the period +tclk=NS (40% high); the reference (100 MHz) has its rising edges +off=NS after clk's
// rising edges at the start (so that they sit just before or after the rising-edge or the falling-edge sample,
// as the case sets), runs until +stop_ns=T, stays low until +back_ns=T and runs again. The Gray counter (00 01
// 11 10, the reference's rising edges) is sampled on clk's rising edge into ph (passed on at the falling edge)
// and on the falling edge into n1, as opphase_mpd_acc does. Prints lor_periods (reference periods from the last
// rising edge before the stop to lor's rise; -1 if lor never rose), lor_before (1 if lor rose again between 400 ns,
// when the flag of the start, before the reference's first edges, has cleared, and the stop),
// clear_cycles (reference cycles from the return to lor's fall; -1 if it stayed high), then "end".
`timescale 1ns/1ps
module tb_lor;
  real TCLK = 10.0, OFF = 0.3, STOP = 3000.0, BACK = 4000.0, END = 5000.0;
  logic clk = 1'b0, ref_in = 1'b0, arst_n = 1'b0;
  logic [1:0] rgray = 2'b00, p1 = 2'b00, ph = 2'b00, n1 = 2'b00;
  logic lor_next, lor;
  opphase_lor dut (.clk(clk), .arst_n(arst_n), .g_ph(ph), .g_n1(n1), .lor_next(lor_next), .lor(lor));

  always @(posedge ref_in) rgray <= {rgray[0], ~rgray[1]};
  always @(posedge clk) p1 <= rgray;
  always @(negedge clk) begin ph <= p1; n1 <= rgray; end

  real t_last = -1.0, t_lor = -1.0, t_clear = -1.0, t_back = -1.0;
  integer early = 0;
  initial begin
    void'($value$plusargs("tclk=%f", TCLK));
    void'($value$plusargs("off=%f", OFF));
    void'($value$plusargs("stop_ns=%f", STOP));
    void'($value$plusargs("back_ns=%f", BACK));
    void'($value$plusargs("end_ns=%f", END));
    fork
      forever begin #(0.4 * TCLK) clk = 1'b0; #(0.6 * TCLK) clk = 1'b1; end
      begin
        #(100.0 + OFF);
        forever begin
          if ($realtime < STOP || $realtime >= BACK) begin
            ref_in = 1'b1;
            if ($realtime < STOP) t_last = $realtime;
            else if (t_back < 0) t_back = $realtime;
          end
          #5 ref_in = 1'b0;
          #5;
        end
      end
      begin #(50.0 - 0.4 * TCLK + TCLK) arst_n = 1'b1; end
    join_none
    clk = 1'b1;
    #(END);
    $display("lor_periods = %0.3f", (t_lor < 0) ? -1.0 : (t_lor - t_last) / 10.0);
    $display("lor_before = %0d", early);
    $display("clear_cycles = %0.2f", (t_clear < 0) ? -1.0 : (t_clear - t_back) / 10.0);
    $display("end");
    $finish;
  end
  always @(posedge lor) begin
    if ($realtime >= STOP) begin
      if (t_lor < 0) t_lor = $realtime;
    end else if ($realtime > 400.0) begin
      early = 1;                       // after the start's own flag (no reference edge yet) has cleared
    end
  end
  always @(negedge lor) if (t_lor > 0 && t_clear < 0) t_clear = $realtime;
endmodule
