// opphase_seq: the start-up sequencer of opphase_ctrl, with its measurement window, the band search, the
// bandwidth trim and the lock states ("The logic: opphase_ctrl", The sequence; Preset mode).
//
// What it does. States (st, STATUS[3:0]): 0 bias, 1 band settle, 2 band count, 12 start-tap prediction, 3 tap
// settle, 4 tap reading, 5 divide, 6 close, 7 wait for lock, 8 locked, 9 holdover, 10 calibration failed,
// 11 power-down. Each wait and reading is a window of reference cycles counted sample by sample on the
// increments i_a, i_b (its change of the accumulator win_r, its count of samples win_c). The band search counts
// clk half-periods over BCNT_CYC cycles from band 7 towards band 0; the trim predicts a start tap, walks the
// ladder taps until two adjacent trusted readings bracket 2.0 GHz, and sets (4 + pc) = round(TRIM_NUM / gain)
// by repeated subtraction, clamped to 0..15 or failing as the page says; the loop is closed at the pair's tap
// nearer 2.0 GHz. Lock and loss of lock are judged by opphase_lock, which this module runs (arm, run_wait,
// run_locked) and whose events (got_lock, lost) it acts on; loss of reference (lor_next) holds the loop.
//
// Ports.
//   clk, arst_n                 fb and the synchronised reset
//   lor_next                    the loss-of-reference flag's next value (opphase_lor)
//   s_a, s_b, i_a, i_b          each sample's step and reference-cycle increment (opphase_mpd_acc)
//   acc_a16, acc_b16            the accumulator just after sample a, and after sample b
//   start_pd, start_preset, start_seq   a CTRL write that powers down, starts the preset or the sequence
//   pre_band, pre_pc, pre_out   the preset's band, pc and outputs-on bit from that CTRL write
//   clr_lol_seen, clr_lor_seen  a STATUS write that clears a sticky bit
//   trim_num                    TRIM_NUM
//   got_lock, lost              opphase_lock's events; arm, run_wait, run_locked: its commands
//   bias_en .. cal_fail (but lor)  the outputs of opphase_ctrl, each a flop
//   state, k_lo, gain, r_lo, r_hi, c_sel, cal_done, pc_clamp, fail_tap, fail_gain, lol_seen, lor_seen, preset_on
//                               the status that the registers read (STATUS, CAL, GAIN, SEARCH, READ_LO/HI)
//
// Timing. Rising edge of clk; every output is a flop's but arm, run_wait and run_locked (combinational, taken by
// opphase_lock at the same edge as the sequencer's own decision). A window's reading (win_r, win_rc) is formed in the
// period after the window ends and acted on one period later (win_done); the sequencer acts on registered
// readings and on lor_next, got_lock and lost in the period they are formed.
module opphase_seq #(
  parameter logic [15:0] CTRL_RESET = 16'h0840,  // CTRL's reset value: [0] preset, [2] outputs on, [6:4], [11:8]
  parameter int unsigned BIAS_CYC  = 50,   // bias and ring settle after reset release
  parameter int unsigned BSET_CYC  = 16,   // ring settles after a band step (vint stays forced)
  parameter int unsigned BCNT_CYC  = 64,   // band search: clk half-periods counted over this many cycles
  parameter int unsigned TSET_CYC  = 60,   // forced vint settles to 1 mV after a one-tap step
  parameter int unsigned TSET_STEP = 16,   // more settling for each further tap of a jump (up to 4)
  parameter int unsigned TRD_CYC   = 64,   // M: an MPD frequency reading's length
  parameter int unsigned MID_TAP   = 7,    // the band search's tap (0.585 V at 1.2 V)
  parameter int unsigned MAX_READS = 16    // the trim's tap walk gives up after this many readings
) (
  input  logic               clk,
  input  logic               arst_n,
  input  logic               lor_next,
  input  logic signed [3:0]  s_a,
  input  logic signed [3:0]  s_b,
  input  logic [1:0]         i_a,
  input  logic [1:0]         i_b,
  input  logic [15:0]        acc_a16,
  input  logic [15:0]        acc_b16,
  input  logic               start_pd,
  input  logic               start_preset,
  input  logic               start_seq,
  input  logic [2:0]         pre_band,
  input  logic [3:0]         pre_pc,
  input  logic               pre_out,
  input  logic               clr_lol_seen,
  input  logic               clr_lor_seen,
  input  logic [15:0]        trim_num,
  input  logic               got_lock,
  input  logic               lost,
  output logic               arm,
  output logic               run_wait,
  output logic               run_locked,
  output logic               bias_en,
  output logic [2:0]         band,
  output logic [3:0]         pc,
  output logic               hold,
  output logic               \force ,
  output logic [3:0]         tap,
  output logic [9:0]         out_en,
  output logic               lock,
  output logic               lol,
  output logic               cal_fail,
  output logic [3:0]         state,
  output logic [3:0]         k_lo,
  output logic signed [15:0] gain,
  output logic signed [15:0] r_lo,
  output logic signed [15:0] r_hi,
  output logic [9:0]         c_sel,
  output logic               cal_done,
  output logic               pc_clamp,
  output logic               fail_tap,
  output logic               fail_gain,
  output logic               lol_seen,
  output logic               lor_seen,
  output logic               preset_on
);

  // ---- sizes ---------------------------------------------------------------------------------------------
  localparam logic [9:0]  BIAS_N  = 10'(BIAS_CYC);
  localparam logic [9:0]  BSET_N  = 10'(BSET_CYC);
  localparam logic [9:0]  BCNT_N  = 10'(BCNT_CYC);
  localparam logic [9:0]  TSET_N  = 10'(TSET_CYC);
  localparam logic [9:0]  TSTEP_N = 10'(TSET_STEP);
  localparam logic [9:0]  TRD_N   = 10'(TRD_CYC);
  localparam logic [3:0]  MID     = 4'(MID_TAP);
  localparam logic [4:0]  MAXR    = 5'(MAX_READS);
  // Half-periods of clk counted over BCNT_CYC reference cycles with the ring at 2.0 GHz (clk = f_ref).
  localparam logic signed [11:0] CT = 12'(2 * BCNT_CYC);
  localparam logic signed [11:0] CM = 12'(2 * TRD_CYC);
  // The trim pair's limit: 2% of 2.0 GHz (40 MHz) in a reading over TRD_CYC cycles, 10 x TRD_CYC x 10 ns x
  // 40 MHz = 4 x TRD_CYC tenths (256 at 64 cycles)
  localparam logic signed [15:0] TAP2 = 16'(4 * TRD_CYC);


  // ---- states ----------------------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    S_BIAS = 4'd0, S_BSET = 4'd1, S_BCNT = 4'd2, S_TSET = 4'd3, S_TRD = 4'd4, S_DIV = 4'd5,
    S_CLOSE = 4'd6, S_LOCKW = 4'd7, S_LOCKED = 4'd8, S_HOLD = 4'd9, S_FAIL = 4'd10, S_PD = 4'd11,
    S_PRED = 4'd12
  } state_t;

  typedef enum logic [1:0] { W_IDLE = 2'd0, W_WAIT = 2'd1, W_RUN = 2'd2, W_DONE = 2'd3 } win_t;

  // ---- measurement window: a count of reference cycles, sample by sample --------------------------------
  // It starts at the first sample that shows a new reference cycle, then counts reference cycles and samples
  // (half-periods of clk) until `len` reference cycles have passed; win_r is the accumulator's change over the
  // window (tenths of a ring period) and win_c the number of samples. win_r and the count's own reading of the
  // same change (win_rc) are formed in the period after the window ends, and the sequencer acts on them one
  // period later still (win_ok).
  win_t               win_st;
  logic [9:0]         win_len, win_cnt, win_ns, win_c;
  logic [15:0]        win_acc0, win_acc1;
  logic signed [15:0] win_r, win_rc;
  logic               win_ok, win_done;

  typedef struct packed {
    win_t               st;
    logic [9:0]         cnt;
    logic [9:0]         ns;
    logic [15:0]        acc0;
    logic [9:0]         c;
    logic [15:0]        acc1;
  } wstate_t;

  function automatic wstate_t win_step(input wstate_t w, input logic [9:0] len, input logic [1:0] inc,
                                       input logic [15:0] acc16);
    wstate_t n;
    n = w;
    if (w.st == W_WAIT && inc != 2'd0) begin
      n.st   = W_RUN;
      n.cnt  = 10'd0;
      n.ns   = 10'd0;
      n.acc0 = acc16;
    end else if (w.st == W_RUN) begin
      n.cnt = w.cnt + {8'd0, inc};
      n.ns  = w.ns + 10'd1;
      if (n.cnt >= len) begin
        n.st = W_DONE;
        n.c    = n.ns;
        n.acc1 = acc16;
      end
    end
    return n;
  endfunction

  wstate_t w_now, w_a, w_b;
  always @* begin
    w_now.st   = win_st;
    w_now.cnt  = win_cnt;
    w_now.ns   = win_ns;
    w_now.acc0 = win_acc0;
    w_now.c    = win_c;
    w_now.acc1 = win_acc1;
    w_a   = win_step(w_now, win_len, i_a, acc_a16);
    w_b   = win_step(w_a,   win_len, i_b, acc_b16);
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      win_r  <= 16'sd0;
      win_rc <= 16'sd0;
      win_ok <= 1'b0;
    end else begin
      win_r  <= $signed(win_acc1 - win_acc0);
      win_rc <= 16'($signed({2'b00, win_c}) - CM) * 16'sd100;   // 100 tenths a half-period over 64 cycles
      win_ok <= (win_st == W_DONE);
    end
  assign win_done = (win_st == W_DONE) && win_ok;

  // a step of half a ring period (+5 tenths) in the window: the codes moved 5 tenths from one reference cycle to
  // the next, which a ring within 2% of 2.0 GHz (under 4 tenths a cycle) never does; beyond it a step of -5 is
  // read as +5, so that the reading of a tap 2 to 2.5% below 2.0 GHz comes out small. The trim's pair is refused
  // when either of its readings saw one.
  logic win_h5;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)                                          win_h5 <= 1'b0;
    else if (win_st == W_WAIT)                            win_h5 <= 1'b0;
    else if (win_st == W_RUN && (s_a == 4'sd5 || s_b == 4'sd5)) win_h5 <= 1'b1;

  // ---- the sequencer ----------------------------------------------------------------------------------------
  state_t             st;
  logic [9:0]         c_prev;
  logic               have_prev;
  logic [3:0]         k_prev;
  logic signed [15:0] r_prev;
  logic               v_prev, s_prev, have_t, h_prev, h_lo, h_hi;
  logic [4:0]         n_reads;
  logic [17:0]        div_rem;
  logic [4:0]         div_q;
  logic               div_init;

  // band search: the start tap from the chosen band's count (15.625 MHz a count, 25.5 MHz a tap: 5/8 a count)
  logic signed [11:0] bd, bk;
  logic signed [15:0] bt;
  logic [3:0]         k0;
  logic [3:0]         jump;
  always @* begin
    bd = CT - $signed({2'b00, c_sel});
    bt = 16'(bd) * 16'sd5 + 16'sd4;
    bk = 12'(bt >>> 3) + $signed({8'd0, MID});
    if (bk < 0)        k0 = 4'd0;
    else if (bk > 15)  k0 = 4'd15;
    else               k0 = bk[3:0];
    jump = (k0 > MID) ? (k0 - MID) : (MID - k0);
  end
  // registered: the state S_PRED gives them a period after the count is chosen
  logic [3:0] k0_r;
  logic [9:0] jump_len;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      k0_r     <= MID;
      jump_len <= TSET_N;
    end else begin
      k0_r     <= k0;
      jump_len <= TSET_N + TSTEP_N * {6'd0, (jump > 4'd4) ? 4'd4 : jump};
    end

  // trim reading: agreement of the MPD reading with the half-period count (100 tenths a count)
  logic signed [15:0] rd_dif;
  logic               rd_valid, rd_sign;
  always @* begin
    rd_dif   = win_r - win_rc;
    rd_valid = (rd_dif <= 16'sd300) && (rd_dif >= -16'sd300);
    if (rd_valid)                          rd_sign = !win_r[15];           // at or above 2.0 GHz
    else if ($signed({2'b00, win_c}) != CM) rd_sign = ($signed({2'b00, win_c}) > CM);
    else                                   rd_sign = !win_r[15];
  end

  logic signed [15:0] abs_lo, abs_hi;
  assign abs_lo = r_lo[15] ? -r_lo : r_lo;
  assign abs_hi = r_hi[15] ? -r_hi : r_hi;

  logic [17:0] g2;
  assign g2 = {1'b0, gain[15:0], 1'b0};

  // the trim's checks on the pair, from registered values: a tap more than 2% from 2.0 GHz (its reading beyond
  // 4 x TRD_CYC tenths, or a step of half a period seen in it: win_h5); the gain so far out
  // that the clamp of pc to 0..15 would leave (4 + pc) x gain more than 25% from TRIM_NUM (the bandwidth more
  // than 25% from its aim, outside the specification's bandwidth row): TRIM_NUM / gain below 4 / 1.25 = 3.2
  // (5 TRIM_NUM < 16 gain) or above 19 x 1.25 = 23.75 (4 TRIM_NUM > 95 gain)
  logic [23:0] g16, g95, t5, t4;
  logic        tap_far, gain_far;
  always @* begin
    g16      = 24'(gain[14:0]) * 24'd16;
    g95      = 24'(gain[14:0]) * 24'd95;
    t5       = 24'(trim_num) * 24'd5;
    t4       = 24'(trim_num) * 24'd4;
    tap_far  = (abs_lo > TAP2) || (abs_hi > TAP2) || h_lo || h_hi;
    gain_far = (t5 < g16) || (t4 > g95);
  end

  logic cal_state;   // a calibration state after the bias wait: the reference lost here restarts the sequence
  assign cal_state = (st == S_BSET) || (st == S_BCNT) || (st == S_PRED) || (st == S_TSET) || (st == S_TRD) ||
                     (st == S_DIV) || (st == S_CLOSE);

  localparam state_t ST_RESET = CTRL_RESET[0] ? S_LOCKW : S_BIAS;
  assign state = st;

  // opphase_lock's commands, in the order of the sequencer's own priorities below: a start (power-down,
  // preset, sequence, or the reference lost during calibration) comes first; the lock states run the count
  // unless the reference is lost (holdover); a count starts from the phase at the preset, at the loop's closing
  // and at the reference's return
  logic free;
  always @* begin
    free       = !start_pd && !start_preset && !start_seq && !(lor_next && cal_state);
    arm        = start_preset || (free && ((st == S_CLOSE && win_done) || (st == S_HOLD && !lor_next)));
    run_wait   = free && (st == S_LOCKW) && !lor_next;
    run_locked = free && (st == S_LOCKED) && !lor_next;
  end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      st        <= ST_RESET;
      bias_en   <= 1'b1;
      band      <= CTRL_RESET[0] ? CTRL_RESET[6:4] : 3'd7;
      pc        <= CTRL_RESET[0] ? CTRL_RESET[11:8] : 4'd8;
      tap       <= MID;
      \force      <= !CTRL_RESET[0];
      hold      <= !CTRL_RESET[0];
      out_en    <= (CTRL_RESET[0] && CTRL_RESET[2]) ? 10'h3FF : 10'd0;
      lock      <= 1'b0;
      lol       <= 1'b0;
      cal_fail  <= 1'b0;
      win_st    <= W_IDLE;
      win_len   <= 10'd1;
      win_cnt   <= 10'd0;
      win_ns    <= 10'd0;
      win_acc0  <= 16'd0;
      win_c     <= 10'd0;
      win_acc1  <= 16'd0;
      c_prev    <= 10'd0;
      c_sel     <= 10'd0;
      have_prev <= 1'b0;
      k_prev    <= 4'd0;
      k_lo      <= 4'd0;
      r_prev    <= 16'sd0;
      r_lo      <= 16'sd0;
      r_hi      <= 16'sd0;
      gain      <= 16'sd0;
      v_prev    <= 1'b0;
      h_prev    <= 1'b0;
      h_lo      <= 1'b0;
      h_hi      <= 1'b0;
      s_prev    <= 1'b0;
      have_t    <= 1'b0;
      n_reads   <= 5'd0;
      div_rem   <= 18'd0;
      div_q     <= 5'd0;
      div_init  <= 1'b0;
      cal_done  <= 1'b0;
      pc_clamp  <= 1'b0;
      fail_tap  <= 1'b0;
      fail_gain <= 1'b0;
      lol_seen  <= 1'b0;
      lor_seen  <= 1'b0;
      preset_on <= CTRL_RESET[0];
    end else begin
      // the window runs on by itself; a state below may restart it
      win_st   <= w_b.st;
      win_cnt  <= w_b.cnt;
      win_ns   <= w_b.ns;
      win_acc0 <= w_b.acc0;
      win_c    <= w_b.c;
      win_acc1 <= w_b.acc1;

      if (lor_next) lor_seen <= 1'b1;
      if (clr_lol_seen) lol_seen <= 1'b0;
      if (clr_lor_seen) lor_seen <= 1'b0;

      if (start_pd) begin
        st      <= S_PD;
        bias_en <= 1'b0;
        \force    <= 1'b1;
        hold    <= 1'b1;
        out_en  <= 10'd0;
        lock    <= 1'b0;
        lol     <= 1'b0;
        win_st  <= W_IDLE;
      end else if (start_preset) begin
        // preset: band and pc from CTRL, the loop closed at once
        st        <= S_LOCKW;
        bias_en   <= 1'b1;
        band      <= pre_band;
        pc        <= pre_pc;
        \force      <= 1'b0;
        hold      <= lor_next;
        out_en    <= pre_out ? 10'h3FF : 10'd0;
        lock      <= 1'b0;
        lol       <= 1'b0;
        cal_fail  <= 1'b0;
        cal_done  <= 1'b0;
        pc_clamp  <= 1'b0;
        fail_tap  <= 1'b0;
        fail_gain <= 1'b0;
        preset_on <= 1'b1;
        win_st    <= W_IDLE;
      end else if (start_seq || (lor_next && cal_state)) begin
        // the sequence from the start (a restart, or the reference lost during calibration)
        st        <= S_BIAS;
        bias_en   <= 1'b1;
        band      <= 3'd7;
        tap       <= MID;
        \force      <= 1'b1;
        hold      <= 1'b1;
        out_en    <= 10'd0;
        lock      <= 1'b0;
        lol       <= 1'b0;
        cal_fail  <= 1'b0;
        cal_done  <= 1'b0;
        pc_clamp  <= 1'b0;
        fail_tap  <= 1'b0;
        fail_gain <= 1'b0;
        preset_on <= 1'b0;
        have_prev <= 1'b0;
        win_st    <= W_IDLE;
      end else begin
        case (st)
          S_BIAS: begin
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT; win_len <= BIAS_N;
            end else if (win_done && !lor_next) begin
              st <= S_BCNT; win_st <= W_IDLE; have_prev <= 1'b0;
            end else if (win_done) begin
              win_st <= W_IDLE;
            end
          end
          S_BSET: begin
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT; win_len <= BSET_N;
            end else if (win_done) begin
              st <= S_BCNT; win_st <= W_IDLE;
            end
          end
          S_BCNT: begin
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT; win_len <= BCNT_N;
            end else if (win_done) begin
              win_st <= W_IDLE;
              if ($signed({2'b00, win_c}) >= CT || band == 3'd0) begin
                // this band's middle tap is at or above 2.0 GHz (or no faster band is left): take the
                // nearer of this band and the one before it
                if (have_prev && $signed({2'b00, win_c}) >= CT &&
                    (CT - $signed({2'b00, c_prev})) < ($signed({2'b00, win_c}) - CT)) begin
                  band  <= band + 3'd1;
                  c_sel <= c_prev;
                end else begin
                  c_sel <= win_c;
                end
                st      <= S_PRED;
                have_t  <= 1'b0;
                n_reads <= 5'd0;
              end else begin
                c_prev    <= win_c;
                have_prev <= 1'b1;
                band      <= band - 3'd1;
                st        <= S_BSET;
              end
            end
          end
          S_PRED: st <= S_TSET;   // the start tap is predicted from the chosen count (k0_r)
          S_TSET: begin
            // the first settling after the search goes to the start tap predicted from the count
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT;
              if (!have_t) begin
                tap     <= k0_r;
                win_len <= jump_len;
              end else begin
                win_len <= TSET_N;
              end
            end else if (win_done) begin
              st <= S_TRD; win_st <= W_IDLE;
            end
          end
          S_TRD: begin
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT; win_len <= TRD_N;
            end else if (win_done) begin
              win_st  <= W_IDLE;
              n_reads <= n_reads + 5'd1;
              if (have_t && rd_valid && v_prev && (rd_sign != s_prev)) begin
                // two adjacent taps on either side of 2.0 GHz
                if (tap > k_prev) begin
                  k_lo <= k_prev; r_lo <= r_prev; r_hi <= win_r; gain <= win_r - r_prev;
                  h_lo <= h_prev; h_hi <= win_h5;
                end else begin
                  k_lo <= tap; r_lo <= win_r; r_hi <= r_prev; gain <= r_prev - win_r;
                  h_lo <= win_h5; h_hi <= h_prev;
                end
                div_q    <= 5'd0;
                div_init <= 1'b1;
                st       <= S_DIV;
              end else begin
                k_prev <= tap;
                r_prev <= win_r;
                v_prev <= rd_valid;
                h_prev <= win_h5;
                s_prev <= rd_sign;
                have_t <= 1'b1;
                if ((rd_sign && tap == 4'd0) || (!rd_sign && tap == 4'd15) || (n_reads + 5'd1 >= MAXR)) begin
                  st <= S_FAIL;
                end else begin
                  tap <= rd_sign ? tap - 4'd1 : tap + 4'd1;
                  st  <= S_TSET;
                end
              end
            end
          end
          S_DIV: begin
            // (4 + pc) = round(TRIM_NUM / gain) = floor((2 TRIM_NUM + gain) / (2 gain)), by subtraction; pc
            // clamped to 0..15 (CAL[13]); cal_fail for a tap of the pair beyond 2% (CAL[14]) or a gain that is
            // not positive or too far out for the clamp (CAL[15])
            if (gain <= 16'sd0) begin
              fail_gain <= 1'b1;
              st        <= S_FAIL;
            end else if (div_init) begin
              div_init <= 1'b0;
              div_rem  <= {1'b0, trim_num, 1'b0} + {2'b00, gain};
              if (tap_far) begin
                fail_tap <= 1'b1;
                st       <= S_FAIL;
              end else if (gain_far) begin
                fail_gain <= 1'b1;
                st        <= S_FAIL;
              end
            end else if (div_rem >= g2 && div_q < 5'd20) begin
              div_rem <= div_rem - g2;
              div_q   <= div_q + 5'd1;
            end else begin
              if (div_q < 5'd4) begin
                pc       <= 4'd0;
                pc_clamp <= 1'b1;
              end else if (div_q > 5'd19) begin
                pc       <= 4'd15;
                pc_clamp <= 1'b1;
              end else begin
                pc <= 4'(div_q - 5'd4);
              end
              st <= S_CLOSE;
            end
          end
          S_CLOSE: begin
            // force the tap of the pair nearer 2.0 GHz, let it settle, then close the loop
            if (win_st == W_IDLE) begin
              win_st <= W_WAIT;
              if (abs_lo <= abs_hi) begin
                tap <= k_lo;      win_len <= (tap == k_lo) ? 10'd1 : TSET_N;
              end else begin
                tap <= k_lo + 4'd1; win_len <= (tap == k_lo + 4'd1) ? 10'd1 : TSET_N;
              end
            end else if (win_done) begin
              win_st   <= W_IDLE;
              \force     <= 1'b0;
              hold     <= 1'b0;
              cal_done <= 1'b1;
              st       <= S_LOCKW;
            end
          end
          S_LOCKW: begin
            // lock once the phase has stopped moving (opphase_lock: a count that ends still)
            if (lor_next) begin
              st <= S_HOLD; hold <= 1'b1; lock <= 1'b0;
            end else if (got_lock) begin
              st     <= S_LOCKED;
              lock   <= 1'b1;
              lol    <= 1'b0;
              out_en <= 10'h3FF;
            end
          end
          S_LOCKED: begin
            // loss of lock (opphase_lock's lost): the tracked value follows the phase by up to LOL_TRACK tenths at
            // the end of each count, and the loss is the phase more than LOL_WIN from it (a drift faster than
            // LOL_TRACK a count that has added up to LOL_WIN), or a jump of JUMP_STEP tenths between two samples
            if (lor_next) begin
              st <= S_HOLD; hold <= 1'b1; lock <= 1'b0;
            end else if (lost) begin
              st       <= S_LOCKW;
              lock     <= 1'b0;
              lol      <= 1'b1;
              lol_seen <= 1'b1;
            end
          end
          S_HOLD: begin
            // holdover: both pumps held, outputs kept; the reference's return closes the loop again
            if (!lor_next) begin
              st     <= S_LOCKW;
              hold   <= 1'b0;
            end
          end
          S_FAIL: begin
            cal_fail <= 1'b1;
            \force     <= 1'b1;
            hold     <= 1'b1;
            tap      <= MID;
            out_en   <= 10'd0;
          end
          S_PD: begin
            bias_en <= 1'b0;
          end
          default: st <= S_BIAS;
        endcase
      end
    end

endmodule
