// ag_ndetsaff.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_ndetsaff (D, PULS, Q);
  input D;
  input PULS;
  output Q;
  reg IQ;
  always @(D or PULS)
    if (PULS === 1'b1)
      IQ = D;
    else if (PULS !== 1'b0 && IQ !== D)
      IQ = 1'bx;
  buf (Q, IQ);
  specify
    (D => Q) = (0.467, 0.551);
    (posedge PULS => (Q +: D)) = (0.301, 0.284);
    $setup(D, negedge PULS, 0.538);
    $hold(negedge PULS, D, 0.042);
    $width(posedge PULS, 0.215);
  endspecify
endmodule
`endcelldefine
