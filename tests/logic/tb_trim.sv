// tb_trim: opphase_ctrl's calibration decisions, one case at a time, from the states in which it takes them.
//
// Each case puts the logic into the state that makes one decision, with the registers that decision reads written
// from here between two clock edges (hierarchical assignments; each register then keeps the value until its own
// logic assigns it), lets it take the decision on its clock, and prints what it decided. The clock (fb) and the reference run at 100 MHz, so that the
// loss-of-reference detector stays low; every case starts from a reset. Cases come from a file (+cases=PATH), one
// a line:
//   t TRIM_NUM GAIN R_LO R_HI H_LO H_HI   the trim (state S_DIV, div_init set): prints
//                                           "trim STATE PC CLAMP FAIL_GAIN FAIL_TAP" once the state leaves S_DIV
//   b BAND COUNT C_PREV HAVE_PREV        a band count's end (state S_BCNT, its window done): prints
//                                           "band STATE BAND C_SEL K0" one clock later (K0 the start tap of C_SEL)
//   r WIN_R WIN_C                        a trim reading's trust and sign: the window's ends and count written with
//                                           the window idle (state S_PD), one clock for the logic to form win_r
//                                           and its count's reading win_rc: prints "read VALID SIGN"
// Ends with "end". tests/test_calibration.py writes the cases and compares each line with model/calibration.py.
`timescale 1ns/1ps
module tb_trim;
  logic clk = 1'b0, rst_n = 1'b0, ref_in = 1'b0;
  logic [9:0] q = 10'b0000011111;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;
  logic bias_en, hold, force_o, lock, lol, lor, cal_fail;
  logic [2:0] band;
  logic [3:0] pc, tap;
  logic [9:0] out_en;

  opphase_ctrl dut (.clk(clk), .rst_n(rst_n), .ref_in(ref_in), .q(q), .reg_we(reg_we), .reg_addr(reg_addr),
                    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en), .band(band), .pc(pc),
                    .hold(hold), .\force (force_o), .tap(tap), .out_en(out_en), .lock(lock), .lol(lol), .lor(lor),
                    .cal_fail(cal_fail));

  always #5 ref_in = ~ref_in;
  always begin
    #4 clk = 1'b1;     // 40% duty, as div5 gives it
    #6 clk = 1'b0;
  end

  task automatic restart();
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  integer fd, n, k;
  integer a0, a1, a2, a3, a4, a5;
  string path;
  byte kind;
  initial begin
    if (!$value$plusargs("cases=%s", path)) begin
      $display("tb_trim: no +cases=PATH");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("tb_trim: can't open %s", path);
      $finish;
    end
    while (!$feof(fd)) begin
      n = $fscanf(fd, " %c", kind);
      if (n != 1) break;
      if (kind == "t") begin
        n = $fscanf(fd, "%d %d %d %d %d %d", a0, a1, a2, a3, a4, a5);
        restart();
        @(negedge clk);
        dut.u_regs.trim_num = 16'(a0);
        dut.u_seq.gain = 16'(a1);
        dut.u_seq.r_lo = 16'(a2);
        dut.u_seq.r_hi = 16'(a3);
        dut.u_seq.h_lo = 1'(a4);
        dut.u_seq.h_hi = 1'(a5);
        dut.u_seq.div_init = 1'b1;
        dut.u_seq.div_q = 5'd0;
        dut.u_seq.st = dut.u_seq.S_DIV;
        #0.5;
        k = 0;
        do begin
          @(posedge clk);
          #0.1;
          k = k + 1;
        end while (dut.u_seq.st == dut.u_seq.S_DIV && k < 40);
        $display("trim %0d %0d %0d %0d %0d", dut.u_seq.st, pc, dut.u_seq.pc_clamp, dut.u_seq.fail_gain, dut.u_seq.fail_tap);
      end else if (kind == "b") begin
        n = $fscanf(fd, "%d %d %d %d", a0, a1, a2, a3);
        restart();
        @(negedge clk);
        dut.u_seq.band = 3'(a0);
        dut.u_seq.win_c = 10'(a1);
        dut.u_seq.c_prev = 10'(a2);
        dut.u_seq.have_prev = 1'(a3);
        dut.u_seq.win_st = dut.u_seq.W_DONE;
        dut.u_seq.win_ok = 1'b1;
        dut.u_seq.st = dut.u_seq.S_BCNT;
        #0.5;
        @(posedge clk);
        #0.1;
        $display("band %0d %0d %0d %0d", dut.u_seq.st, band, dut.u_seq.c_sel, dut.u_seq.k0);
      end else if (kind == "r") begin
        n = $fscanf(fd, "%d %d", a0, a1);
        restart();
        @(negedge clk);
        dut.u_seq.st = dut.u_seq.S_PD;
        dut.u_seq.win_st = dut.u_seq.W_IDLE;
        dut.u_seq.win_acc0 = 16'd0;
        dut.u_seq.win_acc1 = 16'(a0);
        dut.u_seq.win_c = 10'(a1);
        @(posedge clk);
        #0.1;
        $display("read %0d %0d", dut.u_seq.rd_valid, dut.u_seq.rd_sign);
      end else begin
        $display("tb_trim: unknown case kind %c", kind);
        $finish;
      end
    end
    $display("end");
    $finish;
  end
endmodule
