// ag_clkbuf_4.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_clkbuf_4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.187, 0.178);
  endspecify
endmodule
`endcelldefine
