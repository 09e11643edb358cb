// opphase_ctrl: the controller of the opphase clock IP (start-up sequencer, MPD decoder and phase accumulator,
// lock, loss-of-lock and loss-of-reference detectors, registers and a 128-word capture).
//
// Clock: clk is fb, the ring divided by 20 (100 MHz locked, 62 to about 120 MHz while the band search runs).
// Every flop but two is clocked by clk (both edges: the samplers of q and of the reference count take a sample
// on each edge); the two others are the reference's 2-bit Gray counter, clocked by ref_in, whose count the
// logic samples to count reference cycles at any clk from 35 to 140 MHz (a single toggle flop loses edges when
// clk runs below the reference, as it does in the slow bands: "The logic: opphase_ctrl", Reference count).
// Reset: rst_n asserts every flop asynchronously; its release is synchronised to clk here (two flops).
// The sequence, the register map, the detectors and their numbers: the page "The logic: opphase_ctrl".
// Synthesisable: no delays, no initial blocks, no latches; Verilator -Wall and Yosys read_slang clean
// (make logic-lint).
module opphase_ctrl #(
  // Reset value of CTRL: [0] preset, [2] outputs on in the preset, [6:4] preset band, [11:8] preset pc,
  // [14:12] the lock count's code c (two's complement, -4..3: the count is LOCK_CYC x 2^c; 0 gives LOCK_CYC),
  // [15] power-down. With bit 0 set the logic leaves reset in the preset state (loop closed, force and hold low);
  // with bit 2 too its ten enables are high from there (the buffers retime them), so that a preset loop drives
  // its outputs before its lock flag rises; the default runs the sequence, which turns them on at lock.
  parameter logic [15:0] CTRL_RESET     = 16'h0840,
  parameter logic [15:0] TRIM_NUM_RESET = 16'd1958,  // 12 x 163.2: (4 + pc) = 12 at the nominal gain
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

  // ---- sizes ---------------------------------------------------------------------------------------------
  localparam logic [9:0]  BIAS_N  = 10'(BIAS_CYC);
  localparam logic [9:0]  BSET_N  = 10'(BSET_CYC);
  localparam logic [9:0]  BCNT_N  = 10'(BCNT_CYC);
  localparam logic [9:0]  TSET_N  = 10'(TSET_CYC);
  localparam logic [9:0]  TSTEP_N = 10'(TSET_STEP);
  localparam logic [9:0]  TRD_N   = 10'(TRD_CYC);
  localparam logic [11:0] LOCK_N  = 12'(LOCK_CYC);
  localparam logic signed [15:0] LOCK_W = 16'(LOCK_WIN);
  localparam logic signed [15:0] LOCK_S = 16'(LOCK_STILL);
  localparam logic signed [15:0] LOL_W  = 16'(LOL_WIN);
  localparam logic [2:0]  LOR_S   = 3'(LOR_SIL);
  localparam logic [3:0]  LOR_R   = 4'(LOR_RET);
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

  // ---- reset release, synchronised to clk --------------------------------------------------------------
  logic [1:0] rst_pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};
  logic arst_n;
  assign arst_n = rst_pipe[1];

  // ---- the reference's Gray counter (the reference domain: two flops) ------------------------------------
  // 00 01 11 10: one bit moves at each rising edge, so a sample taken while it moves reads the old or the new
  // count, never another.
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

  function automatic logic [1:0] gray2bin(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

  // ---- loss of reference: from ph and n1 directly (half a period settled), so that the flag comes early --
  logic [1:0] lor_last;
  logic [2:0] lor_sil;
  logic [3:0] lor_ret;
  logic [2:0] sil_1, sil_2;
  logic       lor_next;
  always @* begin
    sil_1 = (smp_ph[11:10] != lor_last) ? 3'd0 : ((lor_sil == 3'd7) ? 3'd7 : lor_sil + 3'd1);
    sil_2 = (smp_n1[11:10] != smp_ph[11:10]) ? 3'd0 : ((sil_1 == 3'd7) ? 3'd7 : sil_1 + 3'd1);
    if (!lor) lor_next = (sil_2 >= LOR_S);
    else      lor_next = !((lor_ret >= LOR_R - 4'd1) && (sil_2 < LOR_S) &&
                           ((smp_ph[11:10] != lor_last) || (smp_n1[11:10] != smp_ph[11:10])));
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      lor_last <= 2'b00;
      lor_sil  <= 3'd0;
      lor_ret  <= 4'd0;
      lor      <= 1'b0;
    end else begin
      lor_last <= smp_n1[11:10];
      lor_sil  <= sil_2;
      lor      <= lor_next;
      // reference back: count the reference cycles seen since the last gap
      if (!lor || sil_2 >= LOR_S) lor_ret <= 4'd0;
      else if ((smp_ph[11:10] != lor_last) || (smp_n1[11:10] != smp_ph[11:10]))
        lor_ret <= (lor_ret == 4'd15) ? 4'd15 : lor_ret + 4'd1;
    end

  // ---- MPD decoder and the phase accumulator -----------------------------------------------------------
  // Two stages, each a whole clk period: the two samples' codes are decoded and their reference-cycle
  // increments taken (d_*), then their steps are added to the accumulator.
  logic [3:0] ph_a, ph_b;
  logic       val_a, val_b, bub_a, bub_b;
  opphase_mpd_decode u_dec_a (.code(smp_a[9:0]), .phase(ph_a), .valid(val_a), .bubble(bub_a));
  opphase_mpd_decode u_dec_b (.code(smp_b[9:0]), .phase(ph_b), .valid(val_b), .bubble(bub_b));

  // each sample's decoding, registered: {phase[3:0], valid, bubble}; reset to phase 4, valid
  logic [1:0] g_last;
  logic [5:0] d_a, d_b;
  logic [1:0] inc_a, inc_b;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      g_last <= 2'b00;
      {d_a, d_b, inc_a, inc_b} <= {6'b0100_10, 6'b0100_10, 2'd0, 2'd0};
    end else begin
      g_last <= smp_b[11:10];
      d_a    <= {ph_a, val_a, bub_a};
      d_b    <= {ph_b, val_b, bub_b};
      inc_a  <= gray2bin(smp_a[11:10]) - gray2bin(g_last);
      inc_b  <= gray2bin(smp_b[11:10]) - gray2bin(smp_a[11:10]);
    end
  logic [3:0] d_ph_a, d_ph_b;
  logic       d_val_a, d_val_b, d_bub_a, d_bub_b;
  assign {d_ph_a, d_val_a, d_bub_a} = d_a;
  assign {d_ph_b, d_val_b, d_bub_b} = d_b;

  // A step from phase `from` to phase `to`, modulo 10 into -4 .. +5.
  function automatic logic signed [3:0] wrap_step(input logic [3:0] to, input logic [3:0] from);
    logic signed [4:0] dd;
    dd = $signed({1'b0, to}) - $signed({1'b0, from});
    if (dd < 0) dd = dd + 5'sd10;
    if (dd > 5) dd = dd - 5'sd10;
    return dd[3:0];
  endfunction

  // stage 2: each sample's step from the phase before it (a refused code keeps the last phase), registered
  logic [3:0]         ph_last;
  logic signed [3:0]  step_a, step_b, s_a, s_b;
  logic [3:0]         ph_mid, ph_new;
  logic [1:0]         i_a, i_b;
  always @* begin
    step_a = d_val_a ? wrap_step(d_ph_a, ph_last) : 4'sd0;
    ph_mid = d_val_a ? d_ph_a : ph_last;
    step_b = d_val_b ? wrap_step(d_ph_b, ph_mid) : 4'sd0;
    ph_new = d_val_b ? d_ph_b : ph_mid;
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

  // stage 3: the accumulator, and its value at each of the two samples (low 16 bits) for the window
  logic signed [31:0] acc;
  logic signed [4:0]  step_ab;
  logic [15:0]        acc_a16, acc_b16;
  always @* begin
    step_ab = 5'(s_a) + 5'(s_b);
    acc_a16 = acc[15:0] + 16'(s_a);
    acc_b16 = acc[15:0] + 16'(step_ab);
  end
  logic [2:0] inc_ab;
  assign inc_ab = {1'b0, i_a} + {1'b0, i_b};

  logic [15:0] n_bubble, n_refused;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) acc <= 32'sd0;
    else         acc <= acc + 32'(step_ab);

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

  // ---- registers written by the port ----------------------------------------------------------------------
  logic [15:0] ctrl, trim_num;
  logic        wr_ctrl, wr_status, wr_acclo, wr_capctrl, wr_capptr, wr_capdata;
  always @* begin
    wr_ctrl    = reg_we && (reg_addr == 4'd0);
    wr_status  = reg_we && (reg_addr == 4'd1);
    wr_acclo   = reg_we && (reg_addr == 4'd5);
    wr_capctrl = reg_we && (reg_addr == 4'd7);
    wr_capptr  = reg_we && (reg_addr == 4'd8);
    wr_capdata = reg_we && (reg_addr == 4'd9);
  end
  logic start_preset, start_seq, start_pd;
  assign start_pd     = wr_ctrl && reg_wdata[15];
  assign start_preset = wr_ctrl && !reg_wdata[15] && reg_wdata[0];
  assign start_seq    = wr_ctrl && !reg_wdata[15] && !reg_wdata[0] && (reg_wdata[1] || ctrl[15]);

  // ---- the sequencer ----------------------------------------------------------------------------------------
  state_t             st;
  logic [9:0]         c_prev, c_sel;
  logic               have_prev;
  logic [3:0]         k_prev, k_lo;
  logic signed [15:0] r_prev, r_lo, r_hi, gain;
  logic               v_prev, s_prev, have_t, h_prev, h_lo, h_hi;
  logic [4:0]         n_reads;
  logic [17:0]        div_rem;
  logic [4:0]         div_q;
  logic               div_init;
  logic [15:0]        lk_ref;
  logic [11:0]        lk_cnt;
  logic               cal_done, lol_seen, lor_seen, preset_on;
  logic               pc_clamp, fail_tap, fail_gain;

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

  // lock: the phase against its reference value, over a count of lock_n reference cycles (CTRL[14:12]: c in
  // two's complement, lock_n = LOCK_CYC x 2^c, 4 .. 512 cycles at LOCK_CYC = 64)
  logic signed [15:0] lk_d;
  assign lk_d = $signed(acc[15:0] - lk_ref);
  logic [11:0] lock_n, lk_next;
  logic        lk_end;
  always @* begin
    if (ctrl[14]) lock_n = LOCK_N >> (3'd0 - ctrl[14:12]);
    else          lock_n = LOCK_N << ctrl[13:12];
    if (lock_n == 12'd0) lock_n = 12'd1;
    lk_next = lk_cnt + {9'd0, inc_ab};
    lk_end  = (lk_next >= lock_n);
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
      lk_ref    <= 16'd0;
      lk_cnt    <= 12'd0;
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
      if (wr_status && reg_wdata[13]) lol_seen <= 1'b0;
      if (wr_status && reg_wdata[14]) lor_seen <= 1'b0;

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
        band      <= reg_wdata[6:4];
        pc        <= reg_wdata[11:8];
        \force      <= 1'b0;
        hold      <= lor_next;
        out_en    <= reg_wdata[2] ? 10'h3FF : 10'd0;
        lock      <= 1'b0;
        lol       <= 1'b0;
        cal_fail  <= 1'b0;
        cal_done  <= 1'b0;
        pc_clamp  <= 1'b0;
        fail_tap  <= 1'b0;
        fail_gain <= 1'b0;
        preset_on <= 1'b1;
        lk_ref    <= acc[15:0];
        lk_cnt    <= 12'd0;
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
              lk_ref   <= acc[15:0];
              lk_cnt   <= 12'd0;
              st       <= S_LOCKW;
            end
          end
          S_LOCKW: begin
            // lock once the phase has stopped moving: a count of lock_n cycles within +-LOCK_WIN of its start,
            // ending within +-LOCK_STILL of it; otherwise the count starts again from the phase now
            if (lor_next) begin
              st <= S_HOLD; hold <= 1'b1; lock <= 1'b0;
            end else if (lk_d > LOCK_W || lk_d < -LOCK_W) begin
              lk_ref <= acc[15:0];
              lk_cnt <= 12'd0;
            end else if (lk_end && (lk_d > LOCK_S || lk_d < -LOCK_S)) begin
              lk_ref <= acc[15:0];
              lk_cnt <= 12'd0;
            end else if (lk_end) begin
              st     <= S_LOCKED;
              lock   <= 1'b1;
              lol    <= 1'b0;
              out_en <= 10'h3FF;
              lk_ref <= acc[15:0];
              lk_cnt <= 12'd0;
            end else begin
              lk_cnt <= lk_next;
            end
          end
          S_LOCKED: begin
            // loss of lock, with hysteresis: the reference follows the phase by one tenth at most at the end of
            // each count, and the loss is the phase more than LOL_WIN from it (a jump, or a drift faster than a
            // tenth a count that has added up to LOL_WIN)
            if (lor_next) begin
              st <= S_HOLD; hold <= 1'b1; lock <= 1'b0;
            end else if (lk_d > LOL_W || lk_d < -LOL_W) begin
              st       <= S_LOCKW;
              lock     <= 1'b0;
              lol      <= 1'b1;
              lol_seen <= 1'b1;
              lk_ref   <= acc[15:0];
              lk_cnt   <= 12'd0;
            end else if (lk_end) begin
              lk_cnt <= 12'd0;
              if (lk_d > 16'sd0)      lk_ref <= lk_ref + 16'd1;
              else if (lk_d < 16'sd0) lk_ref <= lk_ref - 16'd1;
            end else begin
              lk_cnt <= lk_next;
            end
          end
          S_HOLD: begin
            // holdover: both pumps held, outputs kept; the reference's return closes the loop again
            if (!lor_next) begin
              st     <= S_LOCKW;
              hold   <= 1'b0;
              lk_ref <= acc[15:0];
              lk_cnt <= 12'd0;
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

  // ---- the port's registers, the counters and the capture --------------------------------------------------
  logic [31:0] acc_snap;
  logic        cap_busy, cap_done;
  logic [5:0]  cap_dm1, cap_dec;
  logic [7:0]  cap_wptr;
  logic [6:0]  cap_rptr;
  logic [15:0] cap_mem [128];
  logic        cap_tick;
  assign cap_tick = cap_busy && (inc_ab != 3'd0) && ({2'b00, cap_dec} + {5'd0, inc_ab} > {2'b00, cap_dm1});

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      ctrl      <= CTRL_RESET & 16'hFF75;
      trim_num  <= TRIM_NUM_RESET;
      acc_snap  <= 32'd0;
      n_bubble  <= 16'd0;
      n_refused <= 16'd0;
      cap_busy  <= 1'b0;
      cap_done  <= 1'b0;
      cap_dm1   <= 6'd0;
      cap_dec   <= 6'd0;
      cap_wptr  <= 8'd0;
      cap_rptr  <= 7'd0;
    end else begin
      if (wr_ctrl)                       ctrl <= reg_wdata & 16'hFF75;
      if (reg_we && reg_addr == 4'd4)    trim_num <= reg_wdata;
      if (wr_acclo)                      acc_snap <= acc;
      if (wr_status && reg_wdata[15]) begin
        n_bubble  <= 16'd0;
        n_refused <= 16'd0;
      end else begin
        n_bubble  <= n_bubble  + ((n_bubble  >= 16'hFFFE) ? 16'd0 : {15'd0, d_bub_a} + {15'd0, d_bub_b});
        n_refused <= n_refused + ((n_refused >= 16'hFFFE) ? 16'd0 : {15'd0, !d_val_a} + {15'd0, !d_val_b});
      end
      if (wr_capptr)       cap_rptr <= reg_wdata[6:0];
      else if (wr_capdata) cap_rptr <= cap_rptr + 7'd1;
      if (wr_capctrl) begin
        cap_dm1 <= reg_wdata[5:0];
        if (reg_wdata[15]) begin
          cap_busy <= 1'b1;
          cap_done <= 1'b0;
          cap_wptr <= 8'd0;
          cap_dec  <= 6'd0;
        end
      end else if (cap_busy && inc_ab != 3'd0) begin
        if (cap_tick) begin
          cap_dec  <= 6'd0;
          cap_wptr <= cap_wptr + 8'd1;
          if (cap_wptr == 8'd127) begin
            cap_busy <= 1'b0;
            cap_done <= 1'b1;
          end
        end else begin
          cap_dec <= cap_dec + {3'd0, inc_ab};
        end
      end
    end

  // the capture's words: the accumulator's low 16 bits at every D-th reference cycle (D = CAP_CTRL[5:0] + 1),
  // taken with the period's two samples added (acc_b16): the sample that shows the new cycle is in the word
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      for (int i = 0; i < 128; i++) cap_mem[i] <= 16'd0;
    end else if (cap_tick) begin
      cap_mem[cap_wptr[6:0]] <= acc_b16;   // the accumulator after this period's two samples: the newest
    end

  // read data: registered, the register at reg_addr of the cycle before
  logic [15:0] rd_mux;
  always @* begin
    case (reg_addr)
      4'd0:  rd_mux = ctrl;
      4'd1:  rd_mux = {preset_on, lor_seen, lol_seen, cap_done, cap_busy, hold, \force , cal_fail,
                       lor, lol, lock, out_en[0], st};
      4'd2:  rd_mux = {fail_gain, fail_tap, pc_clamp, cal_done, pc, k_lo, 1'b0, band};
      4'd3:  rd_mux = gain;
      4'd4:  rd_mux = trim_num;
      4'd5:  rd_mux = acc_snap[15:0];
      4'd6:  rd_mux = acc_snap[31:16];
      4'd7:  rd_mux = {1'b0, cap_busy, cap_done, 7'd0, cap_dm1};
      4'd8:  rd_mux = {9'd0, cap_rptr};
      4'd9:  rd_mux = cap_mem[cap_rptr];
      4'd10: rd_mux = n_bubble;
      4'd11: rd_mux = n_refused;
      4'd12: rd_mux = {6'd0, c_sel};
      4'd13: rd_mux = r_lo;
      4'd14: rd_mux = r_hi;
      default: rd_mux = 16'h0A01;   // identity: opphase_ctrl, register map 1
    endcase
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) reg_rdata <= 16'd0;
    else         reg_rdata <= rd_mux;

endmodule
