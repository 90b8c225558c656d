// ag_clkbuf_16.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_clkbuf_16 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.173, 0.167);
  endspecify
endmodule
`endcelldefine
