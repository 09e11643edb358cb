// tb_lock: opphase_lock alone, on a known phase stream, run as the sequencer runs it.
//
// clk (100 MHz, 40% high) and the reference are one: each clk period brings one reference cycle (inc_ab = 1).
// The phase at the reference edges is a closed form in tenths of a ring period: phi(n) = RATE0 n / N before
// the first lock (N = 64, the count at lock_code 0), and from the first lock on it moves RATE1 tenths a count
// (+rate0=X +rate1=Y); +jump=J adds J tenths at once JUMP_AT counts after the first lock, taken in one sample
// (+split=0), or half in each sample of one clk period (1), or half in the falling-edge sample of one period
// and half in the rising-edge sample of the next (2). The accumulator is floor(phi) (the MPD's code unwrapped);
// each sample's step is the change of the wrapped reading (modulo 10 into -4..+5) from the sample before, as
// the accumulator's stage 2 gives it, and acc16 adds them, so that a jump of more than 5 tenths is read as
// the MPD reads it (6 as -4). The sequencer's part: run_wait until got_lock, then run_locked until lost, then
// run_wait again; arm once at the start. Prints lock_count, lost_count, lock_at (counts from the start to the
// first lock), lost_at (counts from the first lock to the first loss; -1 if none), and "end".
`timescale 1ns/1ps
module tb_lock;
  real RATE0 = 0.0, RATE1 = 0.0, JUMP = 0.0;
  integer SPLIT = 0, END_COUNTS = 60, JUMP_AT = 20;
  logic clk = 1'b0, arst_n = 1'b0;
  logic [15:0] acc16 = 16'd0;
  logic signed [3:0] s_a = 4'sd0, s_b = 4'sd0;
  logic arm = 1'b0, run_wait = 1'b0, run_locked = 1'b0;
  logic got_lock, lost;
  opphase_lock dut (.clk(clk), .arst_n(arst_n), .acc16(acc16), .inc_ab(3'd1), .s_a(s_a), .s_b(s_b),
                    .lock_code(3'd0), .arm(arm), .run_wait(run_wait), .run_locked(run_locked),
                    .got_lock(got_lock), .lost(lost));
  always begin
    #4 clk = 1'b1;
    #6 clk = 1'b0;
  end

  // the wrapped step of the reading from `from` to `to` tenths (the MPD's unwrap: -4..+5)
  function automatic integer wstep(input integer to, input integer from);
    integer d;
    d = ((to - from) % 10 + 10) % 10;
    return (d > 5) ? d - 10 : d;
  endfunction

  integer n = 0, n_lock = 0, n_lost = 0, lock_at = -1, lost_at = -1, first_lock_n = -1;
  real phi = 0.0, rate;
  integer a_ph, b_ph, last_ph = 0, pend = 0;
  logic locked = 1'b0;
  initial begin
    void'($value$plusargs("rate0=%f", RATE0));
    void'($value$plusargs("rate1=%f", RATE1));
    void'($value$plusargs("jump=%f", JUMP));
    void'($value$plusargs("split=%d", SPLIT));
    #20 arst_n = 1'b1;
    @(negedge clk); arm = 1'b1;
    @(negedge clk); arm = 1'b0; run_wait = 1'b1;
    while (n < END_COUNTS * 64 + ((first_lock_n < 0) ? 0 : first_lock_n)) begin
      // this period's two samples (a, then b), from the phase at this reference edge
      rate = (first_lock_n < 0) ? RATE0 : RATE1;
      phi = phi + rate / 64.0;
      b_ph = $rtoi($floor(phi));
      a_ph = last_ph + pend;                  // a: the code before (or the second half of a split jump)
      pend = 0;
      if (first_lock_n >= 0 && n == first_lock_n + JUMP_AT * 64) begin
        if (SPLIT == 0) begin
          phi = phi + JUMP; b_ph = $rtoi($floor(phi));
        end else if (SPLIT == 1) begin
          a_ph = a_ph + $rtoi(JUMP / 2); phi = phi + JUMP; b_ph = $rtoi($floor(phi));
        end else begin
          phi = phi + JUMP; b_ph = $rtoi($floor(phi)) - $rtoi(JUMP / 2); pend = $rtoi(JUMP / 2);
        end
      end
      @(posedge clk); #0.5;
      s_a = 4'(wstep(a_ph, last_ph));
      s_b = 4'(wstep(b_ph, a_ph));
      @(negedge clk);
      acc16 = acc16 + 16'(wstep(a_ph, last_ph)) + 16'(wstep(b_ph, a_ph));
      last_ph = b_ph;
      n = n + 1;
    end
    $display("lock_count = %0d", n_lock);
    $display("lost_count = %0d", n_lost);
    $display("lock_at = %0.2f", (lock_at < 0) ? -1.0 : lock_at / 64.0);
    $display("lost_at = %0.2f", (lost_at < 0) ? -1.0 : lost_at / 64.0);
    $display("end");
    $finish;
  end

  // the sequencer's answer to the events, at each rising edge
  always @(posedge clk) begin
    if (run_wait && got_lock) begin
      n_lock = n_lock + 1;
      if (lock_at < 0) begin lock_at = n; first_lock_n = n; end
      run_wait <= 1'b0; run_locked <= 1'b1;
    end else if (run_locked && lost) begin
      n_lost = n_lost + 1;
      if (lost_at < 0) lost_at = n - first_lock_n;
      run_locked <= 1'b0; run_wait <= 1'b1;
    end
  end
endmodule
