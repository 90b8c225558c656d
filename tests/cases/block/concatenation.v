// ------------------------------------------------------------------
// concatenation.v : connections with concatenations and a bus bit
// ------------------------------------------------------------------

module agtile_block (A, B, Y);
  input  [1:0] A;
  input        B;
  output       Y;

  /* a comment that holds ag_dpg x (.CLK(A)); */
  ag_tap tap ();
  ag_ndetsaff flop (.D({A[1], B}), .PULS(A[0]), .Q(Y));
  ag_dpg pulse (.CLK(B), .PULS());
endmodule
