// opphase_mpd_decode: the multiphase phase detector's code q[9:0] to a ring phase in tenths of a period.
//
// Sampler k gives q[k] = 1 when p_k was above p_(k+5) at the reference edge. A valid code is a rotation of
// 1111100000: phase m has its ones at q[(m-4) mod 10] .. q[m] (the one that a zero follows is q[m]). A code
// that is no rotation (a bubble) is read as the rotation nearest in Hamming distance, ties to the lowest
// phase; a code more than 2 bits from every rotation is refused (valid low). This is the reading of the
// model's MPD decoder (its docstring: code order, bubbles), bit for bit; a unit test compares all 1024 codes.
//
// Combinational: 10 x (10 XOR + a 10-bit population count) and a 10-way tournament for the nearest.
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

  // The ten distances in parallel, then the nearest by a tournament of contiguous ranges in which the lower
  // range wins a tie: the lowest phase among the nearest. About 20 gate levels.
  logic [3:0] hd [10];
  logic [3:0] p1 [5], q1 [5];          // level 1: phases 2i, 2i+1
  logic [3:0] p2a, q2a, p2b, q2b;      // level 2: 0..3, 4..7
  logic [3:0] p3, q3;                  // level 3: 0..7
  logic [3:0] best_d;
  always @* begin
    for (int m = 0; m < 10; m++) hd[m] = ones(code ^ ROT[10*m +: 10]);
    for (int i = 0; i < 5; i++) begin
      if (hd[2*i] <= hd[2*i+1]) begin p1[i] = 4'(2*i);     q1[i] = hd[2*i];   end
      else                          begin p1[i] = 4'(2*i + 1); q1[i] = hd[2*i+1]; end
    end
    if (q1[0] <= q1[1]) begin p2a = p1[0]; q2a = q1[0]; end else begin p2a = p1[1]; q2a = q1[1]; end
    if (q1[2] <= q1[3]) begin p2b = p1[2]; q2b = q1[2]; end else begin p2b = p1[3]; q2b = q1[3]; end
    if (q2a <= q2b)     begin p3  = p2a;   q3  = q2a;   end else begin p3  = p2b;   q3  = q2b;   end
    if (q3 <= q1[4])    begin phase = p3;  best_d = q3; end else begin phase = p1[4]; best_d = q1[4]; end
    valid  = (best_d <= 4'd2);
    bubble = valid && (best_d != 4'd0);
  end
endmodule
