// ------------------------------------------------------------------
// missing_fill.v : the test block with its ag_fill removed
// ------------------------------------------------------------------

module agtile_block (CLK, D, Q, ID);
  input        CLK;
  input  [3:0] D;
  output [3:0] Q;
  output [1:0] ID;

  wire clk_root;
  wire clk_buffered;
  wire puls;
  wire d0_inverted;
  wire d1_buffered;
  wire d2_inverted;
  wire d2_restored;

  // clock and pulse
  ag_clkbuf_16 clock_root (.A(CLK), .X(clk_root));
  ag_clkbuf_4 clock_buffer (.A(clk_root), .X(clk_buffered));
  ag_dpg pulse_generator (.CLK(clk_buffered), .PULS(puls));

  // Bit 0 takes D through a minimum inverter, as the capture bench
  // drives it, so Q[0] holds the complement of D[0].
  ag_inv_1 data_inverter (.A(D[0]), .Y(d0_inverted));

  // data buffering of bits 1 and 2
  ag_buf_4 data_buffer (.A(D[1]), .X(d1_buffered));
  ag_inv_2 data_inverter_2 (.A(D[2]), .Y(d2_inverted));
  ag_inv_4 data_inverter_4 (.A(d2_inverted), .Y(d2_restored));

  // register
  ag_ndetsaff bit0 (.D(d0_inverted), .PULS(puls), .Q(Q[0]));
  ag_ndetsaff bit1 (.D(d1_buffered), .PULS(puls), .Q(Q[1]));
  ag_ndetsaff bit2 (.D(d2_restored), .PULS(puls), .Q(Q[2]));
  ag_ndetsaff bit3 (.D(D[3]),        .PULS(puls), .Q(Q[3]));

  // constant block code, ID = 2'b10
  ag_tiehl id_tie (.HI(ID[1]), .LO(ID[0]));

  // supply-only cells, besides those the flow inserts
  ag_tap  tap ();
endmodule
