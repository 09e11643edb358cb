// ctrl_wrap: opphase_ctrl as the loop model runs it through d_cosim (Icarus), with a register host
//
// One input vector and one output vector (d_cosim maps the deck's bit lists onto them, the highest bit first):
//   din  [12:0] = {q[9:0], ref_in, rst_n, clk}                 (din[0] = clk = fb, the divided ring)
//   dout [31:0] = {host_seq[3:0], host_byte[7:0], &out_en, |out_en, cal_fail, lor, lol, lock, tap[3:0], force,
//                  hold, pc[3:0], band[2:0], bias_en}                     (dout[0] = bias_en)
// d_cosim with Icarus stalled at t = 0 with more than 32 output bits (ngspice 45: runs with 33, 40, 48, 52 and
// 65 outputs hung, 32 ran), so the vector has 32: the ten enables as two bits (all on, any on) and reg_rdata
// only through the register host, a byte at a time.
// The register host (bench code, not the logic) runs a program of register operations on clk, compiled in from
// host_prog.svh, which a run writes into its folder (the compile's include path): HOST_N operations, each
// host_op(i) = {op[1:0], addr[3:0], data[15:0], wait[19:0]}: after `wait` clk cycles from the previous one, op 1
// writes data to addr (reg_we high for one cycle), op 2 reads addr (reg_addr held, reg_rdata taken READ_LAT clk
// cycles later; its low byte goes out on host_byte, then after BYTE_HOLD cycles its high byte, host_seq
// counting up by one with each byte), op 3 waits for the lock flag (then the next operation's wait counts from
// there). Icarus inside d_cosim writes no files, so what the host read leaves the
// model as these outputs.
`timescale 1ps/1fs

module ctrl_wrap (
  input  logic [12:0] din,
  output logic [31:0] dout
);
  `include "host_prog.svh"
  localparam int READ_LAT = 2;
  localparam int BYTE_HOLD = 2;

  logic clk, rst_n, ref_in;
  logic [9:0] q;
  assign clk = din[0];
  assign rst_n = din[1];
  assign ref_in = din[2];
  assign q = din[12:3];

  logic reg_we;
  logic [3:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic bias_en, hold, force_o, lock, lol, lor, cal_fail;
  logic [2:0] band;
  logic [3:0] pc, tap;
  logic [9:0] out_en;

  opphase_ctrl u_ctrl (
    .clk(clk), .rst_n(rst_n), .ref_in(ref_in), .q(q),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .band(band), .pc(pc), .hold(hold), .\force (force_o), .tap(tap), .out_en(out_en),
    .lock(lock), .lol(lol), .lor(lor), .cal_fail(cal_fail)
  );

  // ---- the register host
  logic [41:0] op;
  logic [19:0] count;
  logic [2:0]  lat;
  logic [15:0] host_word;
  logic [7:0]  host_byte;
  logic [3:0]  host_seq;
  logic [1:0]  phase;
  int          index;
  logic        reading;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= 0; count <= 0; reg_we <= 1'b0; reg_addr <= 4'd0; reg_wdata <= 16'd0;
      host_word <= 16'd0; host_byte <= 8'd0; host_seq <= 4'd0; reading <= 1'b0; lat <= 3'd0; phase <= 2'd0;
    end else begin
      reg_we <= 1'b0;
      if (reading) begin
        // phase 0: wait READ_LAT cycles, take the word, send its low byte; 1: after BYTE_HOLD, the high byte;
        // 2: after BYTE_HOLD more, done
        lat <= lat + 3'd1;
        if (phase == 2'd0 && lat == READ_LAT[2:0] - 3'd1) begin
          host_word <= reg_rdata; host_byte <= reg_rdata[7:0]; host_seq <= host_seq + 4'd1;
          phase <= 2'd1; lat <= 3'd0;
        end else if (phase == 2'd1 && lat == BYTE_HOLD[2:0] - 3'd1) begin
          host_byte <= host_word[15:8]; host_seq <= host_seq + 4'd1; phase <= 2'd2; lat <= 3'd0;
        end else if (phase == 2'd2 && lat == BYTE_HOLD[2:0] - 3'd1) begin
          reading <= 1'b0; phase <= 2'd0; lat <= 3'd0;
        end
      end else if (index < HOST_N) begin
        op = host_op(index);
        if (op[41:40] == 2'd3) begin
          if (lock) begin index <= index + 1; count <= 0; end
        end else if (count >= op[19:0]) begin
          count <= 0; index <= index + 1;
          reg_addr <= op[39:36]; reg_wdata <= op[35:20];
          if (op[41:40] == 2'd1) reg_we <= 1'b1;
          if (op[41:40] == 2'd2) begin reading <= 1'b1; lat <= 3'd0; phase <= 2'd0; end
        end else begin
          count <= count + 20'd1;
        end
      end
    end
  end

  assign dout = {host_seq, host_byte, &out_en, |out_en, cal_fail, lor, lol, lock, tap, force_o, hold, pc, band,
                 bias_en};
endmodule
