// opphase_mpd_acc: the reference count, the samplers of q and of that count, the MPD decoders and the phase
// accumulator of opphase_ctrl ("The logic: opphase_ctrl", Reference count; Sampling q and the accumulator).
//
// What it does. The reference clocks a 2-bit Gray counter (00 01 11 10: one bit moves at each rising edge of
// ref_in, so a sample taken while it moves reads the old or the new count, never another). q and the Gray count
// are sampled together on each rising edge of clk (p1, then ph on the falling edge) and on each falling edge
// (n1); smp_a and smp_b take the two into the rising-edge domain, the older first. Each sample is decoded
// (opphase_mpd_decode, twice), its reference-cycle increment taken from the Gray count before it, then its step
// from the phase before it (modulo 10 into -4..+5; a refused code keeps the last phase), and the two steps are
// added to a 32-bit signed accumulator in tenths of a ring period.
//
// Ports.
//   clk, arst_n  fb and the synchronised reset (asserts every flop here but the Gray counter's)
//   rst_n        the reset as it comes (asynchronous assert): the Gray counter's, in the reference domain
//   ref_in       the reference; q[9:0] the MPD samplers (q[k] high when p_k was above p_(k+5) at its edge)
//   g_ph, g_n1   the Gray count of the rising-edge sample (as ph holds it) and of the falling-edge sample
//                (n1), each settled for half a period; the loss-of-reference detector reads them
//   s_a, s_b     the steps of the older (a, rising-edge) and the newer (b, falling-edge) sample of a clk period
//   i_a, i_b     their reference-cycle increments (reference cycles newly seen at that sample: 0..3)
//   val_a/b, bub_a/b  each sample's code valid (within 2 bits of a rotation) and read as a bubble: its
//                decoding, registered a clk period before its step (the counters BUBBLES, REFUSED read them)
//   acc          the accumulator: every step up to the pair (s_a, s_b) before this clk period's
//   acc_a16      acc's low 16 bits with s_a added: the accumulator just after sample a
//   acc_b16      acc's low 16 bits with s_a and s_b added: the accumulator just after sample b
//
// Timing. All on clk's rising edge, but ph and n1 (falling edge; half-period paths to smp_a, smp_b) and the
// Gray counter (ref_in's rising edge). A rising-edge sample taken at edge k and the falling-edge sample after it
// are in smp_a, smp_b after edge k+1, decoded and their increments registered (val_*, bub_*) after edge k+2, their
// steps and increments registered (s_*, i_*) after edge k+3, and in acc after edge k+4: s_a, s_b, i_a, i_b, acc_a16 and
// acc_b16 of that pair are all valid in the clk period after edge k+3, the period in which acc does not yet hold
// them. Every path but the half-period ones has a whole period: the decoder, the step and the accumulator are
// one stage each.
module opphase_mpd_acc (
  input  logic               clk,
  input  logic               arst_n,
  input  logic               rst_n,
  input  logic               ref_in,
  input  logic [9:0]         q,
  output logic [1:0]         g_ph,
  output logic [1:0]         g_n1,
  output logic signed [3:0]  s_a,
  output logic signed [3:0]  s_b,
  output logic [1:0]         i_a,
  output logic [1:0]         i_b,
  output logic               val_a,
  output logic               val_b,
  output logic               bub_a,
  output logic               bub_b,
  output logic signed [31:0] acc,
  output logic [15:0]        acc_a16,
  output logic [15:0]        acc_b16
);

  // ---- the reference's Gray counter (the reference domain: two flops) ------------------------------------
  logic [1:0] rgray;
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) rgray <= 2'b00;
    else        rgray <= {rgray[0], ~rgray[1]};

  // ---- samplers: q and the Gray count on both edges of clk ----------------------------------------------
  // p1 (rising edge) is passed to ph on the falling edge; n1 is taken on the falling edge. At each rising edge
  // ph holds the sample of the last rising edge and n1 that of the falling edge after it, each settled for half
  // a period; smp_a, smp_b take them into the rising-edge domain (the older first).
  logic [11:0] smp_p1, smp_ph, smp_n1, smp_a, smp_b;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) smp_p1 <= 12'h01F;
    else         smp_p1 <= {rgray, q};
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) begin
      smp_ph <= 12'h01F;
      smp_n1 <= 12'h01F;
    end else begin
      smp_ph <= smp_p1;
      smp_n1 <= {rgray, q};
    end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      smp_a <= 12'h01F;
      smp_b <= 12'h01F;
    end else begin
      smp_a <= smp_ph;
      smp_b <= smp_n1;
    end
  assign g_ph = smp_ph[11:10];
  assign g_n1 = smp_n1[11:10];

  function automatic logic [1:0] gray2bin(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

  // ---- stage 1: each sample's decoding and its reference-cycle increment, registered ---------------------
  logic [3:0] ph_a, ph_b;
  logic       dv_a, dv_b, db_a, db_b;
  opphase_mpd_decode u_dec_a (.code(smp_a[9:0]), .phase(ph_a), .valid(dv_a), .bubble(db_a));
  opphase_mpd_decode u_dec_b (.code(smp_b[9:0]), .phase(ph_b), .valid(dv_b), .bubble(db_b));

  // {phase[3:0], valid, bubble} of each sample; reset to phase 4, valid
  logic [1:0] g_last;
  logic [5:0] d_a, d_b;
  logic [1:0] inc_a, inc_b;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      g_last <= 2'b00;
      {d_a, d_b, inc_a, inc_b} <= {6'b0100_10, 6'b0100_10, 2'd0, 2'd0};
    end else begin
      g_last <= smp_b[11:10];
      d_a    <= {ph_a, dv_a, db_a};
      d_b    <= {ph_b, dv_b, db_b};
      inc_a  <= gray2bin(smp_a[11:10]) - gray2bin(g_last);
      inc_b  <= gray2bin(smp_b[11:10]) - gray2bin(smp_a[11:10]);
    end
  logic [3:0] d_ph_a, d_ph_b;
  assign {d_ph_a, val_a, bub_a} = d_a;
  assign {d_ph_b, val_b, bub_b} = d_b;

  // A step from phase `from` to phase `to`, modulo 10 into -4 .. +5.
  function automatic logic signed [3:0] wrap_step(input logic [3:0] to, input logic [3:0] from);
    logic signed [4:0] dd;
    dd = $signed({1'b0, to}) - $signed({1'b0, from});
    if (dd < 0) dd = dd + 5'sd10;
    if (dd > 5) dd = dd - 5'sd10;
    return dd[3:0];
  endfunction

  // ---- stage 2: each sample's step from the phase before it (a refused code keeps the last phase) ---------
  logic [3:0]         ph_last, ph_mid, ph_new;
  logic signed [3:0]  step_a, step_b;
  always @* begin
    step_a = val_a ? wrap_step(d_ph_a, ph_last) : 4'sd0;
    ph_mid = val_a ? d_ph_a : ph_last;
    step_b = val_b ? wrap_step(d_ph_b, ph_mid) : 4'sd0;
    ph_new = val_b ? d_ph_b : ph_mid;
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      ph_last <= 4'd4;
      {s_a, s_b, i_a, i_b} <= '0;
    end else begin
      ph_last <= ph_new;
      s_a     <= step_a;
      s_b     <= step_b;
      i_a     <= inc_a;
      i_b     <= inc_b;
    end

  // ---- stage 3: the accumulator, and its value just after each of the two samples (low 16 bits) -----------
  logic signed [4:0] step_ab;
  always @* begin
    step_ab = 5'(s_a) + 5'(s_b);
    acc_a16 = acc[15:0] + 16'(s_a);
    acc_b16 = acc[15:0] + 16'(step_ab);
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) acc <= 32'sd0;
    else         acc <= acc + 32'(step_ab);

endmodule
