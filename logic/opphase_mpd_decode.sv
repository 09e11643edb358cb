// opphase_mpd_decode: the multiphase phase detector's code q[9:0] to a ring phase in tenths of a period.
//
// Sampler k gives q[k] = 1 when p_k was above p_(k+5) at the reference edge. A valid code is a rotation of
// 1111100000: phase m has its ones at q[(m-4) mod 10] .. q[m] (the one that a zero follows is q[m]). A code
// that is no rotation (a bubble) is read as the rotation nearest in Hamming distance, ties to the lowest
// phase; a code more than 2 bits from every rotation is refused (valid low). This is the reading of the
// model's MPD decoder (its docstring: code order, bubbles), bit for bit; a unit test compares all 1024 codes.
//
// Combinational; about 10 x (10 XOR + a 10-bit population count) and a 10-way least-of compare.
module opphase_mpd_decode (
  input  logic [9:0] code,
  output logic [3:0] phase,   // 0..9, tenths of a ring period (the nearest rotation)
  output logic       valid,   // within 2 bits of a rotation
  output logic       bubble   // 1 or 2 bits from the nearest rotation (read, but not a ring code)
);
  // ROT[m]: the code of phase m, bit k = 1 when (m - k) mod 10 < 5.
  // ROT holds them as one vector, phase m in bits 10m+9 .. 10m.
  localparam logic [99:0] ROT = {10'h3E0, 10'h1F0, 10'h0F8, 10'h07C, 10'h03E,
                                 10'h01F, 10'h20F, 10'h307, 10'h383, 10'h3C1};

  function automatic logic [3:0] ones(input logic [9:0] v);
    logic [3:0] n;
    n = 4'd0;
    for (int k = 0; k < 10; k++) n = n + {3'd0, v[k]};
    return n;
  endfunction

  logic [3:0] best_d;
  logic [3:0] d;
  always @* begin
    best_d = 4'd15;
    phase  = 4'd0;
    d      = 4'd0;
    for (int m = 0; m < 10; m++) begin
      d = ones(code ^ ROT[10*m +: 10]);
      if (d < best_d) begin   // strictly less: the first of the nearest, the lowest phase
        best_d = d;
        phase  = 4'(m);
      end
    end
    valid  = (best_d <= 4'd2);
    bubble = valid && (best_d != 4'd0);
  end
endmodule
