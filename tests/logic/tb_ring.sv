// tb_ring: a quick behavioural bench of opphase_ctrl around a behavioural ring (not the loop model).
//
// The ring: f(band, vint) = scale x 2.04 GHz x 1.12^(4 - band) x (1 + 0.4167/V x (vint - 0.6 V)), i.e.
// 0.85 GHz/V at 2.04 GHz in band 4 at scale 1. vint follows the forced tap with a 0.176 us time constant (30 mV
// to 1 mV in 0.6 us), holds when hold is high, and with the loop closed follows a type-2 phase loop (natural
// frequency 1 MHz, damping 1; proportional part scaled by (4 + pc) / 12). The phase phi (ring periods) is
// integrated every 10 ps; clk is high while phi mod 20 < 8 (the divider's 40% duty); q is the code of
// floor(10 frac(phi)) at each reference edge, bit k 0.5 + 0.05 k ns after it, with a seeded bubble now and then.
// Plusargs: +scale=R (all frequencies) +kgain=R (the slope) +open_mhz=X (the ring fixed at 2 GHz + X MHz)
// +cap_d=D (a capture at 1 us) +kick_us=T (the ring's phase jumps a period, or +kick_tenths=X tenths of one) +stop_us=T +resume_us=T +end_us=T +preset=1 +bubble_ppm=N +seed=N +rst_us=T (a second reset)
// +trim_num=N (TRIM_NUM written after the reset) +lock_code=C (CTRL[14:12], written with the preset or alone)
// +drift_tpu=X +drift_us=T (from T on, the loop's phase target moves X tenths of a ring period a microsecond:
// the loop follows it, so that the MPD sees the phase drift as a loop that still settles would show it)
// Prints `name = number` lines that tests/test_logic_unit.py reads. About 1.3 s of Icarus a simulated microsecond.
`timescale 1ns/1ps
module tb_ring;
  real open_mhz = 0.0, kick_us = 1.0e9, kick_tenths = 10.0, kgain = 1.0, scale = 1.0, stop_us = 1.0e9, resume_us = 1.0e9, end_us = 20.0, rst_us = 1.0e9;
  integer preset = 0, bubble_ppm = 0, seed = 1, cap_d = 0, trim_num = -1, lock_code = -1;
  real drift_tpu = 0.0, drift_us = 0.0;

  `include "dut.svh"

  // ---- the ring --------------------------------------------------------------------------------------
  real phi = 0.0, vint = 0.0, dfp = 0.0, phi_ref = 0.0, f = 0.0;
  real t_ref_last = 0.0;
  integer closed = 0;
  localparam real DT = 0.01;                // ns
  localparam real TAU = 176.0;              // ns
  localparam real KP = 2.5e16;              // Hz per s of phase error, at (4 + pc) = 12
  localparam real KI = 7.9e14;              // Hz per s of phase error, each reference cycle
  function real fring(input integer b, input real v);
    fring = scale * 2.04e9 * (1.12 ** (4 - b)) * (1.0 + kgain * 0.4167 * (v - 0.6));
  endfunction
  function real tapv(input integer k);
    tapv = 1.2 * (0.3125 + 0.025 * k);
  endfunction

  always #(DT) begin
    if (bias_en) begin
      if (force_o) vint = vint + (tapv(tap) - vint) * DT / TAU;
      f = fring(band, vint) + ((!hold && !force_o) ? dfp : 0.0);
      if (open_mhz != 0.0) f = 2.0e9 + open_mhz * 1.0e6;   // an open ring at a fixed offset
      phi = phi + f * DT * 1e-9;
      clk = ((phi - 20.0 * $floor(phi / 20.0)) < 8.0);
    end else begin
      clk = 1'b0;
    end
  end

  // the reference, 100 MHz, stopped from stop_us to resume_us
  always #5 begin
    if ($realtime < stop_us * 1000.0 || $realtime >= resume_us * 1000.0) ref_in = ~ref_in;
    else ref_in = 1'b0;
  end

  // the MPD code and the loop's phase detector at each reference edge
  integer m, k;
  logic [9:0] code;
  real err_s;
  always @(posedge ref_in) begin
    m = $rtoi($floor(10.0 * (phi - $floor(phi))));
    if (m > 9) m = 9;
    for (k = 0; k < 10; k++) code[k] = (((m - k) % 10 + 10) % 10) < 5;
    if (bubble_ppm > 0 && ($urandom(seed) % 1000000) < bubble_ppm) begin
      k = $urandom(seed) % 10;
      code[k] = ~code[k];
      seed = seed + 1;
    end
    for (k = 0; k < 10; k++) q[k] <= #(0.5 + 0.05 * k) code[k];   // each sampler in its own time
    if (!hold && !force_o) begin
      if (!closed) begin
        closed = 1;
        phi_ref = 20.0 * $floor(phi / 20.0 + 0.5);
      end else begin
        phi_ref = phi_ref + 20.0 + (($realtime >= drift_us * 1000.0) ? drift_tpu * 1.0e-3 : 0.0);
      end
      err_s = (phi - phi_ref) / 2.0e9;
      dfp = -KP * err_s * (4.0 + pc) / 12.0;
      vint = vint - KI * err_s * 10.0e-9 / (0.4167 * fring(band, 0.6));
    end else begin
      closed = 0;
      dfp = 0.0;
    end
  end

  // ---- the register port ---------------------------------------------------------------------------
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(posedge clk); #0.1; reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(posedge clk); #0.1; reg_we = 1'b0;
  endtask
  task automatic rd(input logic [3:0] a, output logic [15:0] d);
    @(posedge clk); #0.1; reg_addr = a;
    @(posedge clk); @(posedge clk); #0.1; d = reg_rdata;
  endtask

  // a capture with decimation d from 1 us on; the accumulator's snapshot before and after it
  task automatic capture(input integer d);
    logic [15:0] w, w0, lo, hi;
    integer n, sum, t0, t1;
    logic signed [31:0] a0, a1;
    if ($realtime < 1000.0) #(1000.0 - $realtime);
    wr(4'd5, 16'd0); rd(4'd5, lo); rd(4'd6, hi); a0 = {hi, lo}; t0 = $rtoi($realtime);
    wr(4'd7, 16'h8000 | 16'(d - 1));
    rd(4'd7, w);
    $display("cap_busy = %0d", w[14]);
    $display("cap_d_read = %0d", w[5:0] + 1);
    wait (dut.u_regs.cap_done);
    wr(4'd5, 16'd0); rd(4'd5, lo); rd(4'd6, hi); a1 = {hi, lo}; t1 = $rtoi($realtime);
    rd(4'd7, w);
    $display("cap_done = %0d", w[13]);
    wr(4'd8, 16'd0);
    rd(4'd9, w0);
    sum = 0;
    for (n = 1; n < 128; n++) begin
      wr(4'd9, 16'd0);                   // the next word
      rd(4'd9, w);
      sum = sum + $signed(w - w0);
      w0 = w;
    end
    rd(4'd8, w);
    $display("cap_ptr_end = %0d", w);
    $display("cap_mean = %0.4f", sum / 127.0);
    $display("acc_rate = %0.4f", (a1 - a0) * 1000.0 / (t1 - t0));   // tenths a microsecond
  endtask

  // ---- records -------------------------------------------------------------------------------------
  real t_lol = -1.0, t_lock = -1.0, t_lor = -1.0, t_lock2 = -1.0, t_fail = -1.0, t_lastref = 0.0, t_lor_clear = -1.0;
  integer n_lol = 0, unknown = 0;
  logic [3:0] st_prev = 4'hF;
  always @(posedge ref_in) t_lastref = $realtime;
  always @(posedge lock) begin
    if (t_lock < 0) t_lock = $realtime; else if (t_lor_clear > 0 && t_lock2 < 0) t_lock2 = $realtime;
  end
  always @(posedge lor) if (t_lor < 0) t_lor = $realtime - t_lastref;
  always @(negedge lor) if (t_lor > 0 && t_lor_clear < 0) t_lor_clear = $realtime;
  always @(posedge lol) begin n_lol = n_lol + 1; if (t_lol < 0) t_lol = $realtime; end
  always @(posedge cal_fail) if (t_fail < 0) t_fail = $realtime;

  logic [15:0] r;
  real t_rel = 0.0;
  integer out_on_at_lor = 0, hold_at_lor = 0;
  always @(posedge lor) #1 begin
    out_on_at_lor = (out_en == 10'h3FF);
    hold_at_lor = hold;
  end

  initial begin
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("kgain=%f", kgain));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("resume_us=%f", resume_us));
    void'($value$plusargs("end_us=%f", end_us));
    void'($value$plusargs("rst_us=%f", rst_us));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("bubble_ppm=%d", bubble_ppm));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("open_mhz=%f", open_mhz));
    void'($value$plusargs("kick_us=%f", kick_us));
    void'($value$plusargs("kick_tenths=%f", kick_tenths));
    void'($value$plusargs("cap_d=%d", cap_d));
    void'($value$plusargs("trim_num=%d", trim_num));
    void'($value$plusargs("lock_code=%d", lock_code));
    void'($value$plusargs("drift_tpu=%f", drift_tpu));
    void'($value$plusargs("drift_us=%f", drift_us));
    rst_n = 1'b0;
    #200 rst_n = 1'b1;
    t_rel = $realtime;
    if (preset != 0 || trim_num >= 0 || lock_code >= 0)
      repeat (3) @(posedge clk);   // the reset release reaches the logic on the second rising edge
    if (trim_num >= 0) wr(4'd4, 16'(trim_num));
    if (preset != 0) begin
      vint = 0.6;
      wr(4'd0, 16'h0841 | (16'((lock_code < 0) ? 0 : lock_code) << 12));   // preset, band 4, pc 8
    end else if (lock_code >= 0) begin
      wr(4'd0, 16'h0840 | (16'(lock_code) << 12));                          // the lock count alone
    end
    if (rst_us < 1.0e8) begin
      if (rst_us * 1000.0 > $realtime) #(rst_us * 1000.0 - $realtime);
      rst_n = 1'b0; #50 rst_n = 1'b1;
      t_rel = $realtime; t_lock = -1.0;
    end
    if (cap_d > 0) capture(cap_d);
    if (kick_us < 1.0e8) begin
      if (kick_us * 1000.0 > $realtime) #(kick_us * 1000.0 - $realtime);
      phi = phi + 0.1 * kick_tenths;     // the ring's phase jumps kick_tenths tenths (a whole period: 10)
    end
    if (end_us * 1000.0 > $realtime) #(end_us * 1000.0 - $realtime);   // (a negative delay would never end)
    rd(4'd2, r);
    $display("band = %0d", r[2:0]);
    $display("k_lo = %0d", r[7:4]);
    $display("pc = %0d", r[11:8]);
    $display("cal_done = %0d", r[12]);
    $display("pc_clamp = %0d", r[13]);
    $display("fail_tap = %0d", r[14]);
    $display("fail_gain = %0d", r[15]);
    $display("f_lo_mhz = %0.3f", fring(band, tapv(dut.u_seq.k_lo)) / 1.0e6);
    $display("f_hi_mhz = %0.3f", fring(band, tapv(dut.u_seq.k_lo + 1)) / 1.0e6);
    rd(4'd3, r);  $display("gain = %0d", $signed(r));
    rd(4'd13, r); $display("r_lo = %0d", $signed(r));
    rd(4'd14, r); $display("r_hi = %0d", $signed(r));
    rd(4'd12, r); $display("count = %0d", r);
    rd(4'd10, r); $display("bubbles = %0d", r);
    rd(4'd11, r); $display("refused = %0d", r);
    rd(4'd15, r); $display("id = %0d", r);
    $display("f_end_mhz = %0.3f", f / 1.0e6);
    $display("lock_us = %0.3f", (t_lock < 0) ? -1.0 : (t_lock - t_rel) / 1000.0);
    $display("lock_again_us = %0.3f", (t_lock2 < 0) ? -1.0 : (t_lock2 - t_lor_clear) / 1000.0);
    $display("lor_periods = %0.3f", (t_lor < 0) ? -1.0 : t_lor / 10.0);
    $display("lor_clear = %0d", t_lor_clear > 0);
    $display("hold_at_lor = %0d", hold_at_lor);
    $display("out_on_at_lor = %0d", out_on_at_lor);
    $display("lol_count = %0d", n_lol);
    $display("lol_at_us = %0.3f", (t_lol < 0) ? -1.0 : t_lol / 1000.0);
    $display("fail_us = %0.3f", (t_fail < 0) ? -1.0 : (t_fail - t_rel) / 1000.0);
    $display("lock_end = %0d", lock);
    $display("hold_end = %0d", hold);
    $display("force_end = %0d", force_o);
    $display("out_en_end = %0d", out_en);
    $display("cal_fail_end = %0d", cal_fail);
    $display("lor_end = %0d", lor);
    $finish;
  end

  // state trace
  always @(posedge clk) if (dut.u_seq.st !== st_prev) begin
    st_prev = dut.u_seq.st;
    $display("trace %0.1f ns state %0d band %0d tap %0d f %0.2f MHz vint %0.4f", $realtime, dut.u_seq.st, band, tap,
             f / 1.0e6, vint);
  end
endmodule
