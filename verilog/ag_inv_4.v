// ag_inv_4.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_inv_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.127, 0.122);
  endspecify
endmodule
`endcelldefine
