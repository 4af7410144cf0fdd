// fr_trng first routed block

module fr_trng (ring_reset_b, ring_tap, in_req, in_ack, out_req, out_ack);
  input ring_reset_b;
  output ring_tap;
  input in_req;
  output in_ack;
  output out_req;
  input out_ack;

  // self-timed ring of 16 stages and 8 tokens
  // While ring_reset_b is low the even stages are set and reset in turn and each odd
  // stage follows its F input, so the ring holds 1100 repeated.
  wire [15:0] ring;
  fr_strss_1 ring_0 (.F(ring[15]), .R(ring[1]), .SET_B(ring_reset_b), .Q(ring[0]));
  fr_strs_1 ring_1 (.F(ring[0]), .R(ring[2]), .Q(ring[1]));
  fr_strsr_1 ring_2 (.F(ring[1]), .R(ring[3]), .RESET_B(ring_reset_b), .Q(ring[2]));
  fr_strs_1 ring_3 (.F(ring[2]), .R(ring[4]), .Q(ring[3]));
  fr_strss_1 ring_4 (.F(ring[3]), .R(ring[5]), .SET_B(ring_reset_b), .Q(ring[4]));
  fr_strs_1 ring_5 (.F(ring[4]), .R(ring[6]), .Q(ring[5]));
  fr_strsr_1 ring_6 (.F(ring[5]), .R(ring[7]), .RESET_B(ring_reset_b), .Q(ring[6]));
  fr_strs_1 ring_7 (.F(ring[6]), .R(ring[8]), .Q(ring[7]));
  fr_strss_1 ring_8 (.F(ring[7]), .R(ring[9]), .SET_B(ring_reset_b), .Q(ring[8]));
  fr_strs_1 ring_9 (.F(ring[8]), .R(ring[10]), .Q(ring[9]));
  fr_strsr_1 ring_10 (.F(ring[9]), .R(ring[11]), .RESET_B(ring_reset_b), .Q(ring[10]));
  fr_strs_1 ring_11 (.F(ring[10]), .R(ring[12]), .Q(ring[11]));
  fr_strss_1 ring_12 (.F(ring[11]), .R(ring[13]), .SET_B(ring_reset_b), .Q(ring[12]));
  fr_strs_1 ring_13 (.F(ring[12]), .R(ring[14]), .Q(ring[13]));
  fr_strsr_1 ring_14 (.F(ring[13]), .R(ring[15]), .RESET_B(ring_reset_b), .Q(ring[14]));
  fr_strs_1 ring_15 (.F(ring[14]), .R(ring[0]), .Q(ring[15]));

  // ring tap
  wire tap_b;
  sg13g2_inv_1 tap_inv (.A(ring[0]), .Y(tap_b));
  sg13g2_buf_1 tap_buf (.A(tap_b), .X(ring_tap));

  // four-stage Muller pipeline control
  // The handshake is two-phase. There is no data path and no reset yet.
  wire [2:1] stage;
  wire [3:0] ack_b;
  sg13g2_inv_1 pipe_ack_inv_0 (.A(stage[1]), .Y(ack_b[0]));
  sg13g2_inv_1 pipe_ack_inv_1 (.A(stage[2]), .Y(ack_b[1]));
  sg13g2_inv_1 pipe_ack_inv_2 (.A(out_req), .Y(ack_b[2]));
  sg13g2_inv_1 pipe_ack_inv_3 (.A(out_ack), .Y(ack_b[3]));
  fr_c2_1 pipe_0 (.A(in_req), .B(ack_b[0]), .Q(in_ack));
  fr_c2_1 pipe_1 (.A(in_ack), .B(ack_b[1]), .Q(stage[1]));
  fr_c2_1 pipe_2 (.A(stage[1]), .B(ack_b[2]), .Q(stage[2]));
  fr_c2_1 pipe_3 (.A(stage[2]), .B(ack_b[3]), .Q(out_req));

  // spare cells
  // Each input has its own tie cell. The spares see both C-element inputs low and hold Q
  // low, and RESET_B is tied high, which leaves reset inactive.
  wire spare_c2r_a, spare_c2r_b, spare_c2r_reset_b;
  sg13g2_tielo spare_tie_c2r_a (.L_LO(spare_c2r_a));
  sg13g2_tielo spare_tie_c2r_b (.L_LO(spare_c2r_b));
  sg13g2_tiehi spare_tie_c2r_reset_b (.L_HI(spare_c2r_reset_b));
  fr_c2r_1 spare_c2r (.A(spare_c2r_a), .B(spare_c2r_b), .RESET_B(spare_c2r_reset_b), .Q());
endmodule
