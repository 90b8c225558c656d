// ------------------------------------------------------------------
// missing_fill.v : the test block with its ag_fill removed
// ------------------------------------------------------------------

module agtile_block (CLK, D, Q);
  input        CLK;
  input  [3:0] D;
  output [3:0] Q;

  wire clk_buffered;
  wire puls;
  wire d0_inverted;

  // clock and pulse
  ag_clkbuf_4 clock_buffer (.A(CLK), .X(clk_buffered));
  ag_dpg pulse_generator (.CLK(clk_buffered), .PULS(puls));

  // Bit 0 takes D through a minimum inverter, as the capture bench
  // drives it, so Q[0] holds the complement of D[0].
  ag_inv_1 data_inverter (.A(D[0]), .Y(d0_inverted));

  // register
  ag_ndetsaff bit0 (.D(d0_inverted), .PULS(puls), .Q(Q[0]));
  ag_ndetsaff bit1 (.D(D[1]),        .PULS(puls), .Q(Q[1]));
  ag_ndetsaff bit2 (.D(D[2]),        .PULS(puls), .Q(Q[2]));
  ag_ndetsaff bit3 (.D(D[3]),        .PULS(puls), .Q(Q[3]));

  // supply-only cells, besides those the flow inserts
  ag_tap  tap ();
endmodule
