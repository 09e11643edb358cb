// tb_capture: the capture of opphase_regs, fed by opphase_mpd_acc, on a known stream with a known answer.
//
// The stream: a ring whose phase at time t is 20 (t - T0) / TCLK + AMP/10 sin(2 pi t / 80 ns) ring periods
// (+tclk=NS, +amp=TENTHS: clk's mean period and a modulation that makes the code's step vary from one reference
// cycle to the next by up to 0.79 AMP tenths), clk high while the phase modulo 20 is under 8 (40%, as div5 gives
// it); the reference runs at 100 MHz, and at
// each of its rising edges q takes the code of the ring's phase then, bit k 0.3 + 0.06 k ns after the edge
// (0.3 to 0.84 ns: a sample taken in that time reads the code before, or one mid-change). With TCLK off 10 ns
// the reference's edges slide through clk's, so that they fall on both sides of both samples (the rising-edge
// and the falling-edge one), and with TCLK above 10 ns some clk periods hold two reference edges.
// The known answer, from the ring's phase in closed form: the unwrapped code at reference edge n in tenths, phi the ring's phase there: P(n) = floor(10 phi(t_n)) - 200 n. The capture (D = +d=D) is started by a write of CAP_CTRL taken at
// clk's rising edge R_w; the reference cycles it counts are those first seen by the samples from the rising
// edge three periods before R_w on (the samples' two flops and the accumulator's two stages), i.e. the first
// counted edge is the first reference edge after the falling edge before that rising edge; word k is the
// accumulator at edge e_k = e_first + D - 1 + k D. The bench reads the 128 words back through CAP_PTR and
// CAP_DATA and compares each word's change from word 0 with P(e_k) - P(e_0).
// Prints: cap_done (CAP_CTRL[13] after the capture), cap_bad (words whose change differs from the known one),
// cap_old (of those, words that hold the edge before theirs: P(e_k - 1)), cap_skip (words that hold the edge
// after theirs: a cycle dropped before them), cap_first_bad (the first such word, -1 if none), n_double (clk
// periods in the capture whose two samples both saw a new reference cycle), n_b_early (reference cycles first
// seen by the falling-edge sample within 0.84 ns of the edge, the code not yet settled), n_a_early (the same for
// the rising-edge sample), then "end".
`timescale 1ns/1ps
module tb_capture;
  real    TCLK = 10.15, T0 = 0.37;
  integer D = 1;
  logic clk = 1'b0, ref_in = 1'b0, rst_n = 1'b0;
  logic [9:0] q = 10'h01F;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;

  logic [1:0]         g_ph, g_n1, i_a, i_b;
  logic signed [3:0]  s_a, s_b;
  logic               val_a, val_b, bub_a, bub_b;
  logic signed [31:0] acc;
  logic [15:0]        acc_a16, acc_b16;
  opphase_mpd_acc u_acc (.clk(clk), .arst_n(rst_n), .rst_n(rst_n), .ref_in(ref_in), .q(q), .g_ph(g_ph),
                         .g_n1(g_n1), .s_a(s_a), .s_b(s_b), .i_a(i_a), .i_b(i_b), .val_a(val_a), .val_b(val_b),
                         .bub_a(bub_a), .bub_b(bub_b), .acc(acc), .acc_a16(acc_a16), .acc_b16(acc_b16));
  logic [2:0] lock_code, pre_band;
  logic [3:0] pre_pc;
  logic [15:0] trim_num;
  logic start_pd, start_preset, start_seq, clr_lol_seen, clr_lor_seen, pre_out;
  opphase_regs u_regs (.clk(clk), .arst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                       .reg_rdata(reg_rdata), .acc(acc), .acc_a16(acc_a16), .acc_b16(acc_b16), .i_a(i_a),
                       .i_b(i_b), .val_a(val_a), .val_b(val_b), .bub_a(bub_a), .bub_b(bub_b), .st(4'd0),
                       .out_on(1'b0), .lock(1'b0), .lol(1'b0), .lor(1'b0), .cal_fail(1'b0), .force_o(1'b0),
                       .hold(1'b0), .band(3'd0), .pc(4'd0), .k_lo(4'd0), .gain(16'sd0), .r_lo(16'sd0),
                       .r_hi(16'sd0), .c_sel(10'd0), .cal_done(1'b0), .pc_clamp(1'b0), .fail_tap(1'b0),
                       .fail_gain(1'b0), .lol_seen(1'b0), .lor_seen(1'b0), .preset_on(1'b0),
                       .lock_code(lock_code), .trim_num(trim_num), .start_pd(start_pd),
                       .start_preset(start_preset), .start_seq(start_seq), .clr_lol_seen(clr_lol_seen),
                       .clr_lor_seen(clr_lor_seen), .pre_band(pre_band), .pre_pc(pre_pc), .pre_out(pre_out));

  // ---- the ring's clock and the reference, with the edges' times kept -----------------------------------
  localparam int NMAX = 4000;
  real t_rise [NMAX], t_fall [NMAX], t_ref [NMAX];
  integer p_ref [NMAX];
  integer n_rise = 0, n_fall = 0, n_ref = 0;
  real AMP = 1.0, TM = 80.0;                   // the ring's phase modulation: AMP tenths, period TM ns
  function automatic real ring_phase(input real t);   // ring periods
    return 20.0 * (t - T0) / TCLK + 0.1 * AMP * $sin(6.283185307179586 * t / TM);
  endfunction
  function automatic real ring_rate(input real t);    // ring periods a ns
    return 20.0 / TCLK + 0.1 * AMP * 6.283185307179586 / TM * $cos(6.283185307179586 * t / TM);
  endfunction
  // the time after t at which the ring's phase reaches `target` (Newton's method)
  function automatic real when(input real t, input real target);
    real x;
    x = t + (target - ring_phase(t)) / ring_rate(t);
    for (int j = 0; j < 30; j++) x = x - (ring_phase(x) - target) / ring_rate(x);
    return x;
  endfunction
  real t_next;
  integer n_cyc = 0;
  initial begin
    void'($value$plusargs("tclk=%f", TCLK));
    void'($value$plusargs("d=%d", D));
    void'($value$plusargs("amp=%f", AMP));
    #(T0);
    forever begin
      // clk rises where the ring's phase is a multiple of 20, falls 8 ring periods later (40% high)
      t_next = when($realtime, 20.0 * n_cyc);
      if (t_next > $realtime) #(t_next - $realtime);
      clk = 1'b1; t_rise[n_rise] = $realtime; n_rise = n_rise + 1;
      t_next = when($realtime, 20.0 * n_cyc + 8.0);
      #(t_next - $realtime);
      clk = 1'b0; t_fall[n_fall] = $realtime; n_fall = n_fall + 1;
      n_cyc = n_cyc + 1;
    end
  end
  integer m, k;
  logic [9:0] code;
  real ph;
  initial begin
    #(2.0);
    forever begin
      ref_in = 1'b1;
      ph = ring_phase($realtime);
      t_ref[n_ref] = $realtime;
      p_ref[n_ref] = $rtoi($floor(10.0 * ph)) - 200 * n_ref;
      m = $rtoi($floor(10.0 * (ph - $floor(ph))));
      if (m > 9) m = 9;
      for (k = 0; k < 10; k++) code[k] = (((m - k) % 10 + 10) % 10) < 5;
      for (k = 0; k < 10; k++) q[k] <= #(0.3 + 0.06 * k) code[k];
      n_ref = n_ref + 1;
      #5 ref_in = 1'b0;
      #5;
    end
  end

  // ---- the register port ---------------------------------------------------------------------------
  real t_w;
  integer i_w;
  task automatic wr(input logic [3:0] a, input logic [15:0] dd);
    @(posedge clk); #0.1; reg_we = 1'b1; reg_addr = a; reg_wdata = dd;
    @(posedge clk); t_w = $realtime; i_w = n_rise - 1; #0.1; reg_we = 1'b0;
  endtask
  task automatic rd(input logic [3:0] a, output logic [15:0] dd);
    @(posedge clk); #0.1; reg_addr = a;
    @(posedge clk); @(posedge clk); #0.1; dd = reg_rdata;
  endtask

  // ---- what the samples saw: double counts and early first sights, while the capture runs ---------------
  integer n_double = 0, n_b_early = 0, n_a_early = 0;
  logic busy;
  assign busy = u_regs.cap_busy;
  // a sample's time: the rising-edge sample of a pair was taken three rising edges before the period in which
  // its increment is seen, the falling-edge one at the falling edge after it
  function automatic real since_ref(input real t);
    real best;
    best = 1.0e9;
    for (int j = 0; j < n_ref; j++) if (t_ref[j] <= t && t - t_ref[j] < best) best = t - t_ref[j];
    return best;
  endfunction
  always @(posedge clk) if (busy && n_rise > 4) begin
    #0.05;
    if (i_a != 2'd0 && i_b != 2'd0) n_double = n_double + 1;
    if (i_a != 2'd0 && since_ref(t_rise[n_rise - 4]) < 0.84) n_a_early = n_a_early + 1;
    if (i_b != 2'd0 && i_a == 2'd0 && since_ref(t_fall[n_rise - 4]) < 0.84) n_b_early = n_b_early + 1;
  end

  // ---- the run ---------------------------------------------------------------------------------------
  logic [15:0] w [128];
  logic [15:0] r;
  integer e_first, e_k, bad, old, skip, first_bad;
  real t_f;
  initial begin
    #20 rst_n = 1'b1;
    #500;
    wr(4'd7, 16'h8000 | 16'(D - 1));
    // the falling edge before the rising edge three periods before R_w
    t_f = t_fall[i_w - 4];
    e_first = 0;
    while (t_ref[e_first] <= t_f) e_first = e_first + 1;
    wait (!busy);
    rd(4'd7, r);
    $display("cap_done = %0d", r[13]);
    wr(4'd8, 16'd0);
    for (int j = 0; j < 128; j++) begin
      rd(4'd9, w[j]);
      wr(4'd9, 16'd0);
    end
    bad = 0; old = 0; skip = 0; first_bad = -1;
    for (int j = 1; j < 128; j++) begin
      e_k = e_first + D - 1 + j * D;
      if ($signed(16'(w[j] - w[0])) != p_ref[e_k] - p_ref[e_first + D - 1]) begin
        bad = bad + 1;
        if (first_bad < 0) first_bad = j;
        if ($signed(16'(w[j] - w[0])) == p_ref[e_k - 1] - p_ref[e_first + D - 1]) old = old + 1;
        if ($signed(16'(w[j] - w[0])) == p_ref[e_k + 1] - p_ref[e_first + D - 1]) skip = skip + 1;
      end
    end
    $display("cap_bad = %0d", bad);
    $display("cap_old = %0d", old);
    $display("cap_skip = %0d", skip);
    $display("cap_first_bad = %0d", first_bad);
    $display("cap_span = %0d", p_ref[e_first + D - 1 + 127 * D] - p_ref[e_first + D - 1]);
    $display("n_double = %0d", n_double);
    $display("n_b_early = %0d", n_b_early);
    $display("n_a_early = %0d", n_a_early);
    $display("end");
    $finish;
  end
endmodule
