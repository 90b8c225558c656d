// ag_buf_4.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_buf_4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.172, 0.149);
  endspecify
endmodule
`endcelldefine
