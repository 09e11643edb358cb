// A source that does not compile (a missing semicolon): the reset bench must fail and print no figure.
module opphase_ctrl (input logic clk)
  logic x
endmodule
