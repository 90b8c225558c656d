// ag_inv_1.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.131, 0.125);
  endspecify
endmodule
`endcelldefine
