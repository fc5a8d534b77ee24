// ----------------------------------------------------------------------------
// tie_block.v  Cell inputs tied high and low, for the tie cell
// ----------------------------------------------------------------------------

module tie_block (A, Y_HIGH, Y_LOW, Y_N);
  input  A;
  output Y_HIGH;
  output Y_LOW;
  output Y_N;

  wire a_n;

  pomx_inv_2   a_in    (.A(A), .Y(a_n));

  // B tied high, so Y_HIGH is the inverse of a_n; B tied low holds Y_LOW high
  pomx_nand2_2 b_high  (.A(a_n), .B(1'b1), .Y(Y_HIGH));
  pomx_nand2_2 b_low   (.A(a_n), .B(1'b0), .Y(Y_LOW));

  pomx_inv_8   a_drive (.A(a_n), .Y(Y_N));
endmodule
