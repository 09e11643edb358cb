// tb_decode: every code q[9:0] through opphase_mpd_decode; one line a code, "code phase valid bubble",
// for tests/test_logic_unit.py to hold against the model's MPD reading. Then "end".
module tb_decode;
  logic [9:0] code;
  logic [3:0] phase;
  logic valid, bubble;
  opphase_mpd_decode dut (.code(code), .phase(phase), .valid(valid), .bubble(bubble));
  initial begin
    for (int c = 0; c < 1024; c++) begin
      code = 10'(c);
      #1 $display("%0d %0d %0d %0d", code, phase, valid, bubble);
    end
    $display("end");
    $finish;
  end
endmodule
