// opphase_lock: the lock and loss-of-lock detector of opphase_ctrl ("The logic: opphase_ctrl", The sequence,
// Lock; Detectors).
//
// What it does. It judges the accumulator's phase (its low 16 bits, tenths of a ring period) against a
// reference value over counts of lock_n reference cycles, lock_n = LOCK_CYC x 2^c for the code c = lock_code
// (CTRL[14:12]) read as a two's-complement number (-4..3), at least 1.
//   Waiting for lock (run_wait): a count starts from the accumulator (the reference value) and starts again
//   from the accumulator when the phase leaves +-LOCK_WIN of the reference value, or when it ends more than
//   LOCK_STILL from it; a count that ends within LOCK_STILL gives got_lock (and the count starts again).
//   Locked (run_locked): at the end of each count the reference value steps towards the accumulator by up to
//   LOL_TRACK tenths (all of the way when the phase moved that little), so that a steady drift of up to
//   LOL_TRACK tenths a count (0.47 MHz at 64 cycles), beyond the LOCK_WIN / LOCK_STILL acceptance's (under 2
//   tenths a count, 0.31 MHz), is followed; lost is the phase more than LOL_WIN from the reference value (a
//   drift faster than LOL_TRACK a count, once its lag adds up to LOL_WIN, or a phase excursion of more than
//   LOL_WIN), or a jump: two consecutive samples whose steps, alone or added, reach JUMP_STEP tenths (a locked
//   loop moves its phase at the reference edges well under a tenth a cycle); the count then starts again.
//   arm starts a count from the accumulator now; with none of arm, run_wait, run_locked the count and the
//   reference value are kept.
//
// Ports.
//   clk, arst_n         fb and the synchronised reset
//   acc16               the accumulator's low 16 bits (opphase_mpd_acc acc[15:0])
//   inc_ab              reference cycles newly seen by this clk period's two samples (i_a + i_b)
//   s_a, s_b            this period's two samples' steps (opphase_mpd_acc), for the jump
//   lock_code           CTRL[14:12]
//   arm                 start a count from acc16 (the loop closed, a preset, the reference back)
//   run_wait            the sequencer waits for lock this period
//   run_locked          the sequencer is locked this period
//   got_lock            (combinational) a count ended still: the sequencer flags lock at this rising edge
//   lost                (combinational) the phase more than LOL_WIN from the reference value, or a jump: loss
//                       of lock
//
// Timing. Rising edge of clk. got_lock and lost are formed from the registered count and acc in the period
// and acted on at the rising edge that ends it; the count starts again at that edge.
module opphase_lock #(
  parameter int unsigned LOCK_CYC   = 64,  // the lock count at lock_code 0, reference cycles
  parameter int unsigned LOCK_WIN   = 2,   // lock window, tenths of a ring period (+-100 ps)
  parameter int unsigned LOCK_STILL = 1,   // lock: the phase at the count's end this near its start, tenths
  parameter int unsigned LOL_WIN    = 5,   // loss of lock: the phase this far from its tracked value, tenths
  parameter int unsigned LOL_TRACK  = 3,   // locked: the tracked value follows the phase this far a count, tenths
  parameter int unsigned JUMP_STEP  = 4    // loss of lock: a jump of this many tenths between two samples
) (
  input  logic        clk,
  input  logic        arst_n,
  input  logic [15:0] acc16,
  input  logic [2:0]  inc_ab,
  input  logic signed [3:0] s_a,
  input  logic signed [3:0] s_b,
  input  logic [2:0]  lock_code,
  input  logic        arm,
  input  logic        run_wait,
  input  logic        run_locked,
  output logic        got_lock,
  output logic        lost
);
  localparam logic [11:0]        LOCK_N = 12'(LOCK_CYC);
  localparam logic signed [15:0] LOCK_W = 16'(LOCK_WIN);
  localparam logic signed [15:0] LOCK_S = 16'(LOCK_STILL);
  localparam logic signed [15:0] LOL_W  = 16'(LOL_WIN);
  localparam logic signed [15:0] LOL_T  = 16'(LOL_TRACK);
  localparam logic signed [4:0]  JUMP   = 5'(JUMP_STEP);

  logic [15:0]        lk_ref;
  logic [11:0]        lk_cnt, lock_n, lk_next;
  logic signed [15:0] lk_d;
  logic               lk_end, out_win, not_still, jump;
  logic signed [3:0]  s_b_last;        // the last period's sample b: a jump may fall between two periods
  logic signed [4:0]  j_ab, j_ba;
  logic signed [15:0] lk_track;
  function automatic logic big(input logic signed [4:0] x);
    return (x >= JUMP) || (x <= -JUMP);
  endfunction
  always @* begin
    lk_d = $signed(acc16 - lk_ref);
    if (lock_code[2]) lock_n = LOCK_N >> (3'd0 - lock_code);
    else              lock_n = LOCK_N << lock_code[1:0];
    if (lock_n == 12'd0) lock_n = 12'd1;
    lk_next   = lk_cnt + {9'd0, inc_ab};
    lk_end    = (lk_next >= lock_n);
    out_win   = (lk_d > LOCK_W || lk_d < -LOCK_W);
    not_still = (lk_d > LOCK_S || lk_d < -LOCK_S);
    got_lock  = run_wait && !out_win && lk_end && !not_still;
    j_ab      = 5'(s_a) + 5'(s_b);
    j_ba      = 5'(s_b_last) + 5'(s_a);
    jump      = big(5'(s_a)) || big(5'(s_b)) || big(j_ab) || big(j_ba);
    lost      = run_locked && (lk_d > LOL_W || lk_d < -LOL_W || jump);
    if (lk_d > LOL_T)       lk_track = LOL_T;
    else if (lk_d < -LOL_T) lk_track = -LOL_T;
    else                    lk_track = lk_d;
  end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      lk_ref   <= 16'd0;
      lk_cnt   <= 12'd0;
      s_b_last <= 4'sd0;
    end else begin
      s_b_last <= s_b;
      if (arm) begin
        lk_ref <= acc16;
        lk_cnt <= 12'd0;
      end else if (run_wait) begin
        // lock once the phase has stopped moving: a count within +-LOCK_WIN of its start, ending within
        // +-LOCK_STILL of it; otherwise (and after a lock) the count starts again from the phase now
        if (out_win || lk_end) begin
          lk_ref <= acc16;
          lk_cnt <= 12'd0;
        end else begin
          lk_cnt <= lk_next;
        end
      end else if (run_locked) begin
        // loss of lock, with hysteresis: the reference follows the phase by LOL_TRACK tenths at most at the end
        // of each count, and the loss is the phase more than LOL_WIN from it, or a jump
        if (lost) begin
          lk_ref <= acc16;
          lk_cnt <= 12'd0;
        end else if (lk_end) begin
          lk_cnt <= 12'd0;
          lk_ref <= lk_ref + 16'(lk_track);
        end else begin
          lk_cnt <= lk_next;
        end
      end
    end
endmodule
