// opphase_lor: the loss-of-reference detector of opphase_ctrl ("The logic: opphase_ctrl", Detectors).
//
// What it does. It compares the Gray count's samples in order (the rising-edge sample g_ph, then the
// falling-edge sample g_n1 of each clk period, each settled for half a period) and counts the samples in a row
// that show no new reference cycle. lor_next goes high when LOR_SIL of them show none; once lor is high, the
// reference is back after LOR_RET reference cycles seen without such a gap, and lor_next goes low.
//
// Ports.
//   clk, arst_n   fb and the synchronised reset
//   g_ph, g_n1    the Gray count's samples (opphase_mpd_acc): ph's, then n1's, as they stand at a rising edge
//   lor_next      the flag's next value (combinational, from the samples at this rising edge): the sequencer
//                 acts on it in the same period, so that hold comes with lor
//   lor           the flag, registered (the output lor)
//
// Timing. Rising edge of clk; g_ph and g_n1 come from falling-edge flops (half-period paths). With clk at
// 100 MHz and its edges at the reference edges, lor rises 2 or 3 reference periods after the last reference
// edge: the third silent sample is taken 1.4 to 1.6 clk periods after the last sample that showed a new cycle,
// and lor is registered at the rising edge after it. Three samples span at least 1.4 clk periods (40% duty),
// longer than a reference period while clk is below 140 MHz, so a running reference never sets it there.
module opphase_lor #(
  parameter int unsigned LOR_SIL = 3,   // loss of reference: this many clk half-period samples unchanged
  parameter int unsigned LOR_RET = 8    // reference back: this many reference cycles without a gap
) (
  input  logic       clk,
  input  logic       arst_n,
  input  logic [1:0] g_ph,
  input  logic [1:0] g_n1,
  output logic       lor_next,
  output logic       lor
);
  localparam logic [2:0] LOR_S = 3'(LOR_SIL);
  localparam logic [3:0] LOR_R = 4'(LOR_RET);

  logic [1:0] lor_last;
  logic [2:0] lor_sil;
  logic [3:0] lor_ret;
  logic [2:0] sil_1, sil_2;
  always @* begin
    sil_1 = (g_ph != lor_last) ? 3'd0 : ((lor_sil == 3'd7) ? 3'd7 : lor_sil + 3'd1);
    sil_2 = (g_n1 != g_ph) ? 3'd0 : ((sil_1 == 3'd7) ? 3'd7 : sil_1 + 3'd1);
    if (!lor) lor_next = (sil_2 >= LOR_S);
    else      lor_next = !((lor_ret >= LOR_R - 4'd1) && (sil_2 < LOR_S) &&
                           ((g_ph != lor_last) || (g_n1 != g_ph)));
  end
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      lor_last <= 2'b00;
      lor_sil  <= 3'd0;
      lor_ret  <= 4'd0;
      lor      <= 1'b0;
    end else begin
      lor_last <= g_n1;
      lor_sil  <= sil_2;
      lor      <= lor_next;
      // reference back: count the reference cycles seen since the last gap
      if (!lor || sil_2 >= LOR_S) lor_ret <= 4'd0;
      else if ((g_ph != lor_last) || (g_n1 != g_ph))
        lor_ret <= (lor_ret == 4'd15) ? 4'd15 : lor_ret + 4'd1;
    end
endmodule
