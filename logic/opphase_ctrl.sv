// opphase_ctrl: the controller of the opphase clock IP (start-up sequencer, MPD decoder and phase accumulator,
// lock, loss-of-lock and loss-of-reference detectors, registers and a 128-word capture): the top, which holds
// the reset synchroniser and wires the blocks, one module a file in logic/:
//   opphase_mpd_acc     the reference's Gray count, the samplers of q and of that count, the two decoders
//                       (opphase_mpd_decode) and the phase accumulator
//   opphase_lor         loss of reference
//   opphase_lock        lock and loss of lock
//   opphase_seq         the start-up sequencer (its window, the band search, the trim, the lock states)
//   opphase_regs        the register port, the registers, the counters and the capture
// Compile every file in logic/ (opphase_mpd_decode.sv among them), top opphase_ctrl.
//
// Clock: clk is fb, the ring divided by 20 (100 MHz locked, 62 to about 120 MHz while the band search runs).
// Every flop but two is clocked by clk (both edges: the samplers of q and of the reference count take a sample
// on each edge); the two others are the reference's 2-bit Gray counter, clocked by ref_in, whose count the
// logic samples to count reference cycles at any clk from 35 to 140 MHz (a single toggle flop loses edges when
// clk runs below the reference, as it does in the slow bands: "The logic: opphase_ctrl", Reference count).
// Reset: rst_n asserts every flop asynchronously; its release is synchronised to clk here (two flops).
// The sequence, the register map, the detectors and their numbers: the page "The logic: opphase_ctrl".
// Ports: as below ("The logic: opphase_ctrl", Ports). Timing: each block's header; every output is a flop's
// output, and writes are taken from the third rising edge of clk after rst_n rises (the synchroniser's two
// flops release the others at the second).
// Synthesisable: no delays, no initial blocks, no latches; Verilator -Wall and Yosys read_slang clean
// (make logic-lint).
module opphase_ctrl #(
  // Reset value of CTRL: [0] preset, [2] outputs on in the preset, [6:4] preset band, [11:8] preset pc,
  // [14:12] the lock count's code c (two's complement, -4..3: the count is LOCK_CYC x 2^c; 0 gives LOCK_CYC),
  // [15] power-down. With bit 0 set the logic leaves reset in the preset state (loop closed, force and hold low);
  // with bit 2 too its ten enables are high from there (the buffers retime them), so that a preset loop drives
  // its outputs before its lock flag rises; the default runs the sequence, which turns them on at lock.
  parameter logic [15:0] CTRL_RESET     = 16'h0840,
  // TRIM_NUM's reset value: the trim sets (4 + pc) = round(TRIM_NUM / gain), so that the proportional path's gain
  // I_prop x K_prop, and with it the bandwidth and the damping, goes with TRIM_NUM. 2300 puts the loop that the
  // trim leaves on the transistor blocks at 1.86 to 2.29 MHz with 1.32 dB of peaking at most over the three
  // corners (pc 11 / 15 / 9 at typical / slow / fast), and rounds every gain that the trim can read there, on the
  // transistors at the ladder's taps and on the loop model, to the same pc ("The logic: opphase_ctrl", The
  // sequence, step 3, gives the readings and the runs)
  parameter logic [15:0] TRIM_NUM_RESET = 16'd2300,
  // Times, in reference cycles (10 ns), and windows; "The logic: opphase_ctrl" gives the reason for each.
  parameter int unsigned BIAS_CYC  = 50,   // bias and ring settle after reset release
  parameter int unsigned BSET_CYC  = 16,   // ring settles after a band step (vint stays forced)
  parameter int unsigned BCNT_CYC  = 64,   // band search: clk half-periods counted over this many cycles
  parameter int unsigned TSET_CYC  = 60,   // forced vint settles to 1 mV after a one-tap step
  parameter int unsigned TSET_STEP = 16,   // more settling for each further tap of a jump (up to 4)
  parameter int unsigned TRD_CYC   = 64,   // M: an MPD frequency reading's length
  parameter int unsigned LOCK_CYC  = 64,   // the lock count at CTRL[14:12] = 0 (the reset value), cycles
  parameter int unsigned LOCK_WIN  = 2,    // lock window, tenths of a ring period (+-100 ps)
  parameter int unsigned LOCK_STILL = 1,   // lock: the phase at the count's end this near its start, tenths
  parameter int unsigned LOL_WIN   = 5,    // loss of lock: the phase this far from its tracked value, tenths
  parameter int unsigned LOL_TRACK = 3,    // locked: the tracked value follows the phase this far a count, tenths
  parameter int unsigned JUMP_STEP = 4,    // loss of lock: a jump of this many tenths between two samples
  parameter int unsigned LOR_SIL   = 3,    // loss of reference: this many clk half-period samples unchanged
  parameter int unsigned LOR_RET   = 8,    // reference back: this many reference cycles without a gap
  parameter int unsigned MID_TAP   = 7,    // the band search's tap (0.585 V at 1.2 V)
  parameter int unsigned MAX_READS = 16    // the trim's tap walk gives up after this many readings
) (
  input  logic        clk,       // fb: f_ring / 20 (100 MHz locked; 65 to 200 MHz while the band search runs)
  input  logic        rst_n,     // asynchronous assert, synchronous release (inside this module)
  input  logic        ref_in,    // the reference, 1.2 V CMOS (for loss of reference)
  input  logic [9:0]  q,         // the MPD samplers: q[k] high when p_k was above p_(k+5) at the last ref edge
  input  logic        reg_we,    // register port, synchronous to clk
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic [2:0]  band,      // code 0 the fastest band, 7 the slowest
  output logic [3:0]  pc,        // proportional pump: I_prop = 4 uA x (4 + pc)
  output logic        hold,      // both pumps to their dummy sides (loop open, frequency held)
  output logic        \force ,   // join ladder tap `tap` to vint
  output logic [3:0]  tap,       // ladder tap index k: tap_k = vdd12 x (0.3125 + 0.025 k), 0.375 .. 0.825 V
  output logic [9:0]  out_en,    // the ten output buffers' enables (the buffers retime them)
  output logic        lock, lol, lor, cal_fail
);

  // ---- reset release, synchronised to clk --------------------------------------------------------------
  logic [1:0] rst_pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};
  logic arst_n;
  assign arst_n = rst_pipe[1];

  // ---- the MPD accumulator -------------------------------------------------------------------------------
  logic [1:0]         g_ph, g_n1, i_a, i_b;
  logic signed [3:0]  s_a, s_b;
  logic               val_a, val_b, bub_a, bub_b;
  logic signed [31:0] acc;
  logic [15:0]        acc_a16, acc_b16;
  opphase_mpd_acc u_acc (
    .clk(clk), .arst_n(arst_n), .rst_n(rst_n), .ref_in(ref_in), .q(q), .g_ph(g_ph), .g_n1(g_n1),
    .s_a(s_a), .s_b(s_b), .i_a(i_a), .i_b(i_b), .val_a(val_a), .val_b(val_b), .bub_a(bub_a), .bub_b(bub_b),
    .acc(acc), .acc_a16(acc_a16), .acc_b16(acc_b16)
  );
  logic [2:0] inc_ab;
  assign inc_ab = {1'b0, i_a} + {1'b0, i_b};

  // ---- loss of reference ---------------------------------------------------------------------------------
  logic lor_next;
  opphase_lor #(.LOR_SIL(LOR_SIL), .LOR_RET(LOR_RET)) u_lor (
    .clk(clk), .arst_n(arst_n), .g_ph(g_ph), .g_n1(g_n1), .lor_next(lor_next), .lor(lor)
  );

  // ---- the registers and the capture ---------------------------------------------------------------------
  logic [15:0]        trim_num;
  logic [2:0]         lock_code, pre_band;
  logic [3:0]         pre_pc;
  logic               start_pd, start_preset, start_seq, clr_lol_seen, clr_lor_seen, pre_out;
  logic [3:0]         st, k_lo;
  logic signed [15:0] gain, r_lo, r_hi;
  logic [9:0]         c_sel;
  logic               cal_done, pc_clamp, fail_tap, fail_gain, lol_seen, lor_seen, preset_on;
  opphase_regs #(.CTRL_RESET(CTRL_RESET), .TRIM_NUM_RESET(TRIM_NUM_RESET)) u_regs (
    .clk(clk), .arst_n(arst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .acc(acc), .acc_a16(acc_a16), .acc_b16(acc_b16), .i_a(i_a), .i_b(i_b),
    .val_a(val_a), .val_b(val_b), .bub_a(bub_a), .bub_b(bub_b), .st(st), .out_on(out_en[0]), .lock(lock),
    .lol(lol), .lor(lor), .cal_fail(cal_fail), .force_o(\force ), .hold(hold), .band(band), .pc(pc),
    .k_lo(k_lo), .gain(gain), .r_lo(r_lo), .r_hi(r_hi), .c_sel(c_sel), .cal_done(cal_done),
    .pc_clamp(pc_clamp), .fail_tap(fail_tap), .fail_gain(fail_gain), .lol_seen(lol_seen),
    .lor_seen(lor_seen), .preset_on(preset_on), .lock_code(lock_code), .trim_num(trim_num), .start_pd(start_pd),
    .start_preset(start_preset), .start_seq(start_seq), .clr_lol_seen(clr_lol_seen),
    .clr_lor_seen(clr_lor_seen), .pre_band(pre_band), .pre_pc(pre_pc), .pre_out(pre_out)
  );

  // ---- lock and loss of lock -------------------------------------------------------------------------------
  logic arm, run_wait, run_locked, got_lock, lost;
  opphase_lock #(.LOCK_CYC(LOCK_CYC), .LOCK_WIN(LOCK_WIN), .LOCK_STILL(LOCK_STILL), .LOL_WIN(LOL_WIN),
                 .LOL_TRACK(LOL_TRACK), .JUMP_STEP(JUMP_STEP)) u_lock (
    .clk(clk), .arst_n(arst_n), .acc16(acc[15:0]), .inc_ab(inc_ab), .s_a(s_a), .s_b(s_b),
    .lock_code(lock_code), .arm(arm), .run_wait(run_wait), .run_locked(run_locked), .got_lock(got_lock), .lost(lost)
  );

  // ---- the sequencer ---------------------------------------------------------------------------------------
  opphase_seq #(.CTRL_RESET(CTRL_RESET), .BIAS_CYC(BIAS_CYC), .BSET_CYC(BSET_CYC), .BCNT_CYC(BCNT_CYC),
                .TSET_CYC(TSET_CYC), .TSET_STEP(TSET_STEP), .TRD_CYC(TRD_CYC), .MID_TAP(MID_TAP),
                .MAX_READS(MAX_READS)) u_seq (
    .clk(clk), .arst_n(arst_n), .lor_next(lor_next), .s_a(s_a), .s_b(s_b), .i_a(i_a), .i_b(i_b),
    .acc_a16(acc_a16), .acc_b16(acc_b16), .start_pd(start_pd), .start_preset(start_preset),
    .start_seq(start_seq), .pre_band(pre_band), .pre_pc(pre_pc), .pre_out(pre_out), .clr_lol_seen(clr_lol_seen), .clr_lor_seen(clr_lor_seen),
    .trim_num(trim_num), .got_lock(got_lock), .lost(lost), .arm(arm), .run_wait(run_wait),
    .run_locked(run_locked), .bias_en(bias_en), .band(band), .pc(pc), .hold(hold), .\force (\force ),
    .tap(tap), .out_en(out_en), .lock(lock), .lol(lol), .cal_fail(cal_fail), .state(st), .k_lo(k_lo),
    .gain(gain), .r_lo(r_lo), .r_hi(r_hi), .c_sel(c_sel), .cal_done(cal_done), .pc_clamp(pc_clamp),
    .fail_tap(fail_tap), .fail_gain(fail_gain), .lol_seen(lol_seen), .lor_seen(lor_seen),
    .preset_on(preset_on)
  );

endmodule
