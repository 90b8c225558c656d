// ag_fill.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_fill ();
endmodule
`endcelldefine
