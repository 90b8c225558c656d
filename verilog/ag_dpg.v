// ag_dpg.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_dpg (CLK, PULS);
  input CLK;
  output PULS;
  reg previous, pulse;
  initial begin
    previous = 1'bx;
    pulse = 1'b0;
  end
  always @(CLK) begin
    if (CLK !== 1'b0 && CLK !== 1'b1)
      pulse = 1'bx;
    else if (previous === 1'b0 || previous === 1'b1) begin
      pulse = 1'b1;
      pulse <= #0.483 1'b0;
    end
    previous = CLK;
  end
  buf (PULS, pulse);
  specify
    (posedge CLK => (PULS +: 1'b1)) = (0.252, 0.494);
    (negedge CLK => (PULS +: 1'b1)) = (0.202, 0.483);
  endspecify
endmodule
`endcelldefine
