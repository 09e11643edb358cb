// opphase_regs: the register port of opphase_ctrl, its sixteen 16-bit registers, the sample counters and the
// 128-word capture ("The logic: opphase_ctrl", Registers).
//
// What it does. It holds CTRL and TRIM_NUM (written by the port), the accumulator's snapshot (ACC_LO/HI), the
// counters BUBBLES and REFUSED, and the capture: from the write of CAP_CTRL[15] it stores the accumulator's low
// 16 bits every D-th reference cycle (D = CAP_CTRL[5:0] + 1) until 128 words are stored. It decodes the writes
// that start the sequence, the preset or the power-down, and the STATUS writes that clear the sticky bits, for
// opphase_seq; and it gives the read data, registered (CAP_DATA from the macro's output register, below).
//
// Ports.
//   clk, arst_n            fb and the synchronised reset
//   reg_we, reg_addr, reg_wdata, reg_rdata   the register port (reg_rdata: the register at the reg_addr of the
//                          clk period before)
//   acc                    the accumulator (opphase_mpd_acc), for the snapshot
//   acc_a16, acc_b16       the accumulator just after this period's sample a, and after sample b
//   i_a, i_b               the two samples' reference-cycle increments
//   val_a, val_b, bub_a, bub_b   the two samples' decoding flags (the counters)
//   st .. preset_on, lor   the sequencer's status (out_on: out_en[0]) and lor, read through STATUS, CAL, GAIN, SEARCH, READ_LO/HI
//   lock_code, trim_num    CTRL[14:12] (the lock count's code) and TRIM_NUM
//   start_pd, start_preset, start_seq   this period's CTRL write powers down / starts the preset / the sequence
//   pre_band, pre_pc, pre_out           that write's preset band [6:4], pc [11:8] and outputs-on bit [2]
//   clr_lol_seen, clr_lor_seen          this period's STATUS write clears a sticky bit
//
// Timing. Rising edge of clk. A write is taken at the rising edge at which reg_we is high; the read data is
// registered (one period). The capture counts the reference cycles that the samples show from the clk period
// after the start's write on (the samples of the rising edge three periods before that write, and after).
// Each reference cycle's word is the accumulator just after the sample that follows the first sample to show
// that cycle: acc_b16 when sample a showed it first, acc_a16 of the next period when sample b did. It is formed
// in one period: up to two words in one period, when one period's samples bring two reference cycles (clk below
// the reference: the ring below 20 times it). The words are kept in the kit's SRAM macro
// RM_IHPSG13_1P_64x64_c2_bm_bist (u_cap), a pair of words a row, each row written at the rising edge that ends
// the period that forms its odd word (an even word waits in a register until then); the macro reads a row at the
// rising edge that ends a period in which reg_addr is CAP_DATA, so that reg_rdata gives the word at CAP_PTR of the
// period before, as for the other registers, through a 2-to-1 word multiplexer after the macro's output register
// (its clock-to-output, some 5.2 to 5.5 ns at the slow library corner, and the multiplexer are in the flow's
// timing). A word reads 0 while its pair is not yet in the macro in this capture, and in a period in which the
// capture writes a row: CAP_DATA is read once CAP_CTRL shows the capture done.
module opphase_regs #(
  parameter logic [15:0] CTRL_RESET     = 16'h0840,
  parameter logic [15:0] TRIM_NUM_RESET = 16'd2300
) (
  input  logic               clk,
  input  logic               arst_n,
  input  logic               reg_we,
  input  logic [3:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,
  input  logic signed [31:0] acc,
  input  logic [15:0]        acc_a16,
  input  logic [15:0]        acc_b16,
  input  logic [1:0]         i_a,
  input  logic [1:0]         i_b,
  input  logic               val_a,
  input  logic               val_b,
  input  logic               bub_a,
  input  logic               bub_b,
  input  logic [3:0]         st,
  input  logic               out_on,
  input  logic               lock,
  input  logic               lol,
  input  logic               lor,
  input  logic               cal_fail,
  input  logic               force_o,
  input  logic               hold,
  input  logic [2:0]         band,
  input  logic [3:0]         pc,
  input  logic [3:0]         k_lo,
  input  logic signed [15:0] gain,
  input  logic signed [15:0] r_lo,
  input  logic signed [15:0] r_hi,
  input  logic [9:0]         c_sel,
  input  logic               cal_done,
  input  logic               pc_clamp,
  input  logic               fail_tap,
  input  logic               fail_gain,
  input  logic               lol_seen,
  input  logic               lor_seen,
  input  logic               preset_on,
  output logic [2:0]         lock_code,
  output logic [15:0]        trim_num,
  output logic               start_pd,
  output logic               start_preset,
  output logic               start_seq,
  output logic               clr_lol_seen,
  output logic               clr_lor_seen,
  output logic [2:0]         pre_band,
  output logic [3:0]         pre_pc,
  output logic               pre_out
);
  // ---- registers written by the port ----------------------------------------------------------------------
  logic [15:0] ctrl;
  logic        wr_ctrl, wr_status, wr_acclo, wr_capctrl, wr_capptr, wr_capdata;
  always @* begin
    wr_ctrl    = reg_we && (reg_addr == 4'd0);
    wr_status  = reg_we && (reg_addr == 4'd1);
    wr_acclo   = reg_we && (reg_addr == 4'd5);
    wr_capctrl = reg_we && (reg_addr == 4'd7);
    wr_capptr  = reg_we && (reg_addr == 4'd8);
    wr_capdata = reg_we && (reg_addr == 4'd9);
  end
  assign start_pd     = wr_ctrl && reg_wdata[15];
  assign start_preset = wr_ctrl && !reg_wdata[15] && reg_wdata[0];
  assign start_seq    = wr_ctrl && !reg_wdata[15] && !reg_wdata[0] && (reg_wdata[1] || ctrl[15]);
  assign pre_band     = reg_wdata[6:4];
  assign pre_pc       = reg_wdata[11:8];
  assign pre_out      = reg_wdata[2];
  assign lock_code    = ctrl[14:12];
  assign clr_lol_seen = wr_status && reg_wdata[13];
  assign clr_lor_seen = wr_status && reg_wdata[14];


  // ---- the port's registers, the counters and the capture --------------------------------------------------
  logic        cap_busy, cap_done;
  logic [31:0] acc_snap;
  logic [15:0] n_bubble, n_refused;
  logic [5:0]  cap_dm1, cap_dec, dec_a, dec_b;
  logic [7:0]  cap_wptr, wptr_b;
  logic [6:0]  cap_rptr;
  logic        cap_pend, due_a, due_b, st_a, st_b;
  // The capture, sample by sample (the older, a, then b): a sample that shows new reference cycles counts them
  // in cap_dec; the one at which D of them have been counted is due, and its word is stored just after the
  // sample that follows it (st_b, from sample a's due: acc_b16; st_a, from the last period's sample b, pending
  // in cap_pend: acc_a16). The sample that first shows a new count may have been taken before q settled (up to
  // 0.84 ns after the reference edge, when the count is new and the code not yet); the sample after it is half
  // a clk period later, with the code settled, and before the next reference edge's code comes (q's delay).
  // Counted sample by sample, two reference cycles in one clk period are two words.
  always @* begin
    st_a   = cap_busy && cap_pend;
    due_a  = cap_busy && (i_a != 2'd0) && ({2'b00, cap_dec} + {6'd0, i_a} > {2'b00, cap_dm1});
    dec_a  = due_a ? 6'd0 : (cap_dec + {4'd0, i_a});
    due_b  = cap_busy && (i_b != 2'd0) && ({2'b00, dec_a} + {6'd0, i_b} > {2'b00, cap_dm1});
    dec_b  = due_b ? 6'd0 : (dec_a + {4'd0, i_b});
    wptr_b = cap_wptr + {7'd0, st_a};
    st_b   = due_a && !(st_a && cap_wptr == 8'd127);
  end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      ctrl      <= CTRL_RESET & 16'hFF75;
      trim_num  <= TRIM_NUM_RESET;
      acc_snap  <= 32'd0;
      n_bubble  <= 16'd0;
      n_refused <= 16'd0;
      cap_busy  <= 1'b0;
      cap_done  <= 1'b0;
      cap_pend  <= 1'b0;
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
        n_bubble  <= n_bubble  + ((n_bubble  >= 16'hFFFE) ? 16'd0 : {15'd0, bub_a} + {15'd0, bub_b});
        n_refused <= n_refused + ((n_refused >= 16'hFFFE) ? 16'd0 : {15'd0, !val_a} + {15'd0, !val_b});
      end
      if (wr_capptr)       cap_rptr <= reg_wdata[6:0];
      else if (wr_capdata) cap_rptr <= cap_rptr + 7'd1;
      if (wr_capctrl) begin
        cap_dm1 <= reg_wdata[5:0];
        if (reg_wdata[15]) begin
          cap_busy <= 1'b1;
          cap_done <= 1'b0;
          cap_pend <= 1'b0;
          cap_wptr <= 8'd0;
          cap_dec  <= 6'd0;
        end
      end else if (cap_busy) begin
        cap_dec  <= dec_b;
        cap_pend <= due_b;
        cap_wptr <= wptr_b + {7'd0, st_b};
        if ((st_a && cap_wptr == 8'd127) || (st_b && wptr_b == 8'd127)) begin
          cap_busy <= 1'b0;
          cap_done <= 1'b1;
          cap_pend <= 1'b0;
        end
      end
    end

  // ---- the capture's store: the kit's SRAM macro RM_IHPSG13_1P_64x64_c2_bm_bist ----------------------------
  // The 128 words are kept in pairs, word w in row w >> 1 of the macro (64 rows of 64 bits), the even word in
  // bits 15:0 and the odd in bits 31:16; bits 63:32 are unused (written 0, never read). 2,048 bits held in flops
  // were 2,048 of the logic's 2,614 flops, with a write decoder on each and a 128-way read multiplexer; the
  // macro holds them in 0.05 mm^2. It has one port and takes one access a clk period, and a period stores up to
  // two words, so each pair is written whole, in the period that forms its odd word: an even word with no odd
  // one after it in its period waits in `cap_stg` (the word at cap_wptr - 1 while cap_wptr is odd). A period
  // then writes one row at most:
  //   cap_wptr even, two new words: the pair of them, in row cap_wptr >> 1; one new word: into cap_stg;
  //   cap_wptr odd, one new word: cap_stg with it, in row cap_wptr >> 1; two: the same, the second into cap_stg.
  logic [15:0] cap_stg, w_first;
  logic        row_we, row_re, n_one;
  logic [31:0] row_din;
  logic [5:0]  row_addr;
  always @* begin
    w_first  = st_a ? acc_a16 : acc_b16;                  // the period's first new word
    n_one    = st_a ^ st_b;                               // one new word (st_a && st_b: two)
    row_we   = (st_a && st_b) || (cap_wptr[0] && (st_a || st_b));
    row_din  = cap_wptr[0] ? {w_first, cap_stg} : {acc_b16, acc_a16};
    // a read when the host's address is CAP_DATA and no row is written in the period
    row_re   = (reg_addr == 4'd9) && !row_we;
    row_addr = row_we ? cap_wptr[6:1] : cap_rptr[6:1];
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)                                        cap_stg <= 16'd0;
    else if (!cap_wptr[0] && n_one)                     cap_stg <= w_first;
    else if (cap_wptr[0] && st_a && st_b)               cap_stg <= acc_b16;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [63:0] row_dout;                                // bits 63:32 unused (the rows hold pairs of words)
  /* verilator lint_on UNUSEDSIGNAL */
  RM_IHPSG13_1P_64x64_c2_bm_bist u_cap (
    .A_CLK(clk), .A_MEN(row_we || row_re), .A_WEN(row_we), .A_REN(row_re), .A_ADDR(row_addr),
    .A_DIN({32'd0, row_din}), .A_BM({32'd0, {32{1'b1}}}), .A_DLY(1'b1), .A_DOUT(row_dout),
    .A_BIST_CLK(1'b0), .A_BIST_EN(1'b0), .A_BIST_MEN(1'b0), .A_BIST_WEN(1'b0), .A_BIST_REN(1'b0),
    .A_BIST_ADDR(6'd0), .A_BIST_DIN(64'd0), .A_BIST_BM(64'd0)
  );

  // ---- read data ------------------------------------------------------------------------------------------
  // The register at reg_addr of the period before: registered here, except CAP_DATA, whose row the macro reads
  // at the same edge (its output register holds it through the next period) and whose word is picked after it.
  // A word reads 0 while its pair is not yet in the macro in this capture (row >= cap_wptr >> 1: not stored
  // yet, or in cap_stg), and in a period in which the capture writes a row: read CAP_DATA once CAP_CTRL shows
  // the capture done.
  logic [15:0] rd_mux, rd_reg;
  logic        rd_cap, rd_lane, rd_ok;
  always @* begin
    case (reg_addr)
      4'd0:  rd_mux = ctrl;
      4'd1:  rd_mux = {preset_on, lor_seen, lol_seen, cap_done, cap_busy, hold, force_o, cal_fail,
                       lor, lol, lock, out_on, st};
      4'd2:  rd_mux = {fail_gain, fail_tap, pc_clamp, cal_done, pc, k_lo, 1'b0, band};
      4'd3:  rd_mux = gain;
      4'd4:  rd_mux = trim_num;
      4'd5:  rd_mux = acc_snap[15:0];
      4'd6:  rd_mux = acc_snap[31:16];
      4'd7:  rd_mux = {1'b0, cap_busy, cap_done, 7'd0, cap_dm1};
      4'd8:  rd_mux = {9'd0, cap_rptr};
      4'd9:  rd_mux = 16'd0;                            // from the macro (below)
      4'd10: rd_mux = n_bubble;
      4'd11: rd_mux = n_refused;
      4'd12: rd_mux = {6'd0, c_sel};
      4'd13: rd_mux = r_lo;
      4'd14: rd_mux = r_hi;
      default: rd_mux = 16'h0A01;   // identity: opphase_ctrl, register map 1
    endcase
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      rd_reg  <= 16'd0;
      rd_cap  <= 1'b0;
      rd_lane <= 1'b0;
      rd_ok   <= 1'b0;
    end else begin
      rd_reg  <= rd_mux;
      rd_cap  <= (reg_addr == 4'd9);
      rd_lane <= cap_rptr[0];
      rd_ok   <= row_re && ({1'b0, cap_rptr[6:1]} < cap_wptr[7:1]);
    end
  assign reg_rdata = !rd_cap ? rd_reg : !rd_ok ? 16'd0 : rd_lane ? row_dout[31:16] : row_dout[15:0];

endmodule
