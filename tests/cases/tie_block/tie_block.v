// ----------------------------------------------------------------------------
// tie_block.v  Cell inputs tied high and low, for the tie cell
// ----------------------------------------------------------------------------

module tie_block (CLK, A, Q, Q_N, Y_HIGH, Y_LOW, Y_N);
  input  CLK;
  input  A;
  output Q;
  output Q_N;
  output Y_HIGH;
  output Y_LOW;
  output Y_N;

  wire a_n, clk_tree;

  pomx_inv_2   a_in    (.A(A), .Y(a_n));
  pomx_buf_16  clk_fan (.A(CLK), .X(clk_tree));

  // neither asynchronous input is ever asserted
  pomx_dfbbp_1 stage   (.CLK(clk_tree), .D(a_n), .SET_B(1'b1), .RESET_B(1'b1), .Q(Q), .Q_N(Q_N));

  // B tied high, so Y_HIGH is the inverse of a_n; B tied low holds Y_LOW high
  pomx_nand2_2 b_high  (.A(a_n), .B(1'b1), .Y(Y_HIGH));
  pomx_nand2_2 b_low   (.A(a_n), .B(1'b0), .Y(Y_LOW));

  pomx_inv_8   a_drive (.A(a_n), .Y(Y_N));
endmodule
