// ----------------------------------------------------------------------------
// counter16_core.v  16-bit Johnson counter of the central cells
// ----------------------------------------------------------------------------

module counter16_core (CLK, SET_B, RESET_B, Q);
  input         CLK;
  input         SET_B;
  input         RESET_B;
  output [15:0] Q;

  wire        clk_n, clk_p, clk_tree;
  wire        set_n, set_p, set_tree;
  wire        reset_n, reset_p, reset_tree;
  wire [15:0] stage_q, stage_qn;

  // input pairs keep the ports' sense
  pomx_inv_2  clk_in0   (.A(CLK), .Y(clk_n));
  pomx_inv_2  clk_in1   (.A(clk_n), .Y(clk_p));
  pomx_buf_16 clk_fan   (.A(clk_p), .X(clk_tree));

  pomx_inv_2  set_in0   (.A(SET_B), .Y(set_n));
  pomx_inv_2  set_in1   (.A(set_n), .Y(set_p));
  pomx_buf_16 set_fan   (.A(set_p), .X(set_tree));

  pomx_inv_2  reset_in0 (.A(RESET_B), .Y(reset_n));
  pomx_inv_2  reset_in1 (.A(reset_n), .Y(reset_p));
  pomx_buf_16 reset_fan (.A(reset_p), .X(reset_tree));

  // stages, the first fed from the last stage's Q_N
  pomx_dfbbp_1 stage00 (.CLK(clk_tree), .D(stage_qn[15]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[0]), .Q_N(stage_qn[0]));
  pomx_dfbbp_1 stage01 (.CLK(clk_tree), .D(stage_q[0]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[1]), .Q_N(stage_qn[1]));
  pomx_dfbbp_1 stage02 (.CLK(clk_tree), .D(stage_q[1]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[2]), .Q_N(stage_qn[2]));
  pomx_dfbbp_1 stage03 (.CLK(clk_tree), .D(stage_q[2]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[3]), .Q_N(stage_qn[3]));
  pomx_dfbbp_1 stage04 (.CLK(clk_tree), .D(stage_q[3]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[4]), .Q_N(stage_qn[4]));
  pomx_dfbbp_1 stage05 (.CLK(clk_tree), .D(stage_q[4]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[5]), .Q_N(stage_qn[5]));
  pomx_dfbbp_1 stage06 (.CLK(clk_tree), .D(stage_q[5]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[6]), .Q_N(stage_qn[6]));
  pomx_dfbbp_1 stage07 (.CLK(clk_tree), .D(stage_q[6]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[7]), .Q_N(stage_qn[7]));
  pomx_dfbbp_1 stage08 (.CLK(clk_tree), .D(stage_q[7]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[8]), .Q_N(stage_qn[8]));
  pomx_dfbbp_1 stage09 (.CLK(clk_tree), .D(stage_q[8]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[9]), .Q_N(stage_qn[9]));
  pomx_dfbbp_1 stage10 (.CLK(clk_tree), .D(stage_q[9]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[10]), .Q_N(stage_qn[10]));
  pomx_dfbbp_1 stage11 (.CLK(clk_tree), .D(stage_q[10]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[11]), .Q_N(stage_qn[11]));
  pomx_dfbbp_1 stage12 (.CLK(clk_tree), .D(stage_q[11]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[12]), .Q_N(stage_qn[12]));
  pomx_dfbbp_1 stage13 (.CLK(clk_tree), .D(stage_q[12]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[13]), .Q_N(stage_qn[13]));
  pomx_dfbbp_1 stage14 (.CLK(clk_tree), .D(stage_q[13]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[14]), .Q_N(stage_qn[14]));
  pomx_dfbbp_1 stage15 (.CLK(clk_tree), .D(stage_q[14]), .SET_B(set_tree), .RESET_B(reset_tree), .Q(stage_q[15]), .Q_N(stage_qn[15]));

  // outputs from Q_N, so that Q carries only the next stage's D
  pomx_inv_2 out00 (.A(stage_qn[0]), .Y(Q[0]));
  pomx_inv_2 out01 (.A(stage_qn[1]), .Y(Q[1]));
  pomx_inv_2 out02 (.A(stage_qn[2]), .Y(Q[2]));
  pomx_inv_2 out03 (.A(stage_qn[3]), .Y(Q[3]));
  pomx_inv_2 out04 (.A(stage_qn[4]), .Y(Q[4]));
  pomx_inv_2 out05 (.A(stage_qn[5]), .Y(Q[5]));
  pomx_inv_2 out06 (.A(stage_qn[6]), .Y(Q[6]));
  pomx_inv_2 out07 (.A(stage_qn[7]), .Y(Q[7]));
  pomx_inv_2 out08 (.A(stage_qn[8]), .Y(Q[8]));
  pomx_inv_2 out09 (.A(stage_qn[9]), .Y(Q[9]));
  pomx_inv_2 out10 (.A(stage_qn[10]), .Y(Q[10]));
  pomx_inv_2 out11 (.A(stage_qn[11]), .Y(Q[11]));
  pomx_inv_2 out12 (.A(stage_qn[12]), .Y(Q[12]));
  pomx_inv_2 out13 (.A(stage_qn[13]), .Y(Q[13]));
  pomx_inv_2 out14 (.A(stage_qn[14]), .Y(Q[14]));
  pomx_inv_2 out15 (.A(stage_qn[15]), .Y(Q[15]));
endmodule
