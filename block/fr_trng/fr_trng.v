// fr_trng random-bit block

module fr_trng (ring_reset_b, ring_tap, ref_reset_b, ref_tap, sample_clk, random_bit, fifo_reset_b,
                in_req, in_ack, in_data, out_req, out_ack, out_data);
  input ring_reset_b;
  output ring_tap;
  input ref_reset_b;
  output ref_tap;
  input sample_clk;
  output random_bit;
  input fifo_reset_b;
  input in_req;
  output in_ack;
  input [3:0] in_data;
  output out_req;
  input out_ack;
  output [3:0] out_data;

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

  // double-edge sampler
  // ring_8 is a set stage half a ring from the tapped ring_0, so the tap and the sampler
  // load the same kind of stage by one minimum inverter each.
  wire sample_d, sample_q;
  sg13g2_inv_1 sample_inv (.A(ring[8]), .Y(sample_d));
  fr_detff_1 sampler (.D(sample_d), .CLK(sample_clk), .Q(sample_q));
  sg13g2_buf_1 sample_buf (.A(sample_q), .X(random_bit));

  // reference ring of sg13g2_stdcell C-elements
  // Each stage is the majority Q = F.rb + Q.(F + rb) with rb = not R, as an A22OI of F, Q, rb
  // and OR2(rb, Q), then an inverter. This was the fastest of seven stdcell forms at tt. The
  // set stages take ref_reset_b in a NAND2 and the reset stages take its inverse in a NOR2
  // in place of the inverter, so ref_reset_b low holds the same 1100 pattern as the custom ring.
  wire [15:0] reference, reference_rb, reference_or, reference_b;
  wire reference_reset;
  sg13g2_inv_1 ref_reset_inv (.A(ref_reset_b), .Y(reference_reset));

  sg13g2_inv_1 ref_0_r (.A(reference[1]), .Y(reference_rb[0]));
  sg13g2_or2_1 ref_0_or (.A(reference_rb[0]), .B(reference[0]), .X(reference_or[0]));
  sg13g2_a22oi_1 ref_0_majority (.A1(reference[15]), .A2(reference_or[0]), .B1(reference[0]), .B2(reference_rb[0]), .Y(reference_b[0]));
  sg13g2_nand2_1 ref_0_q (.A(reference_b[0]), .B(ref_reset_b), .Y(reference[0]));

  sg13g2_inv_1 ref_1_r (.A(reference[2]), .Y(reference_rb[1]));
  sg13g2_or2_1 ref_1_or (.A(reference_rb[1]), .B(reference[1]), .X(reference_or[1]));
  sg13g2_a22oi_1 ref_1_majority (.A1(reference[0]), .A2(reference_or[1]), .B1(reference[1]), .B2(reference_rb[1]), .Y(reference_b[1]));
  sg13g2_inv_1 ref_1_q (.A(reference_b[1]), .Y(reference[1]));

  sg13g2_inv_1 ref_2_r (.A(reference[3]), .Y(reference_rb[2]));
  sg13g2_or2_1 ref_2_or (.A(reference_rb[2]), .B(reference[2]), .X(reference_or[2]));
  sg13g2_a22oi_1 ref_2_majority (.A1(reference[1]), .A2(reference_or[2]), .B1(reference[2]), .B2(reference_rb[2]), .Y(reference_b[2]));
  sg13g2_nor2_1 ref_2_q (.A(reference_reset), .B(reference_b[2]), .Y(reference[2]));

  sg13g2_inv_1 ref_3_r (.A(reference[4]), .Y(reference_rb[3]));
  sg13g2_or2_1 ref_3_or (.A(reference_rb[3]), .B(reference[3]), .X(reference_or[3]));
  sg13g2_a22oi_1 ref_3_majority (.A1(reference[2]), .A2(reference_or[3]), .B1(reference[3]), .B2(reference_rb[3]), .Y(reference_b[3]));
  sg13g2_inv_1 ref_3_q (.A(reference_b[3]), .Y(reference[3]));

  sg13g2_inv_1 ref_4_r (.A(reference[5]), .Y(reference_rb[4]));
  sg13g2_or2_1 ref_4_or (.A(reference_rb[4]), .B(reference[4]), .X(reference_or[4]));
  sg13g2_a22oi_1 ref_4_majority (.A1(reference[3]), .A2(reference_or[4]), .B1(reference[4]), .B2(reference_rb[4]), .Y(reference_b[4]));
  sg13g2_nand2_1 ref_4_q (.A(reference_b[4]), .B(ref_reset_b), .Y(reference[4]));

  sg13g2_inv_1 ref_5_r (.A(reference[6]), .Y(reference_rb[5]));
  sg13g2_or2_1 ref_5_or (.A(reference_rb[5]), .B(reference[5]), .X(reference_or[5]));
  sg13g2_a22oi_1 ref_5_majority (.A1(reference[4]), .A2(reference_or[5]), .B1(reference[5]), .B2(reference_rb[5]), .Y(reference_b[5]));
  sg13g2_inv_1 ref_5_q (.A(reference_b[5]), .Y(reference[5]));

  sg13g2_inv_1 ref_6_r (.A(reference[7]), .Y(reference_rb[6]));
  sg13g2_or2_1 ref_6_or (.A(reference_rb[6]), .B(reference[6]), .X(reference_or[6]));
  sg13g2_a22oi_1 ref_6_majority (.A1(reference[5]), .A2(reference_or[6]), .B1(reference[6]), .B2(reference_rb[6]), .Y(reference_b[6]));
  sg13g2_nor2_1 ref_6_q (.A(reference_reset), .B(reference_b[6]), .Y(reference[6]));

  sg13g2_inv_1 ref_7_r (.A(reference[8]), .Y(reference_rb[7]));
  sg13g2_or2_1 ref_7_or (.A(reference_rb[7]), .B(reference[7]), .X(reference_or[7]));
  sg13g2_a22oi_1 ref_7_majority (.A1(reference[6]), .A2(reference_or[7]), .B1(reference[7]), .B2(reference_rb[7]), .Y(reference_b[7]));
  sg13g2_inv_1 ref_7_q (.A(reference_b[7]), .Y(reference[7]));

  sg13g2_inv_1 ref_8_r (.A(reference[9]), .Y(reference_rb[8]));
  sg13g2_or2_1 ref_8_or (.A(reference_rb[8]), .B(reference[8]), .X(reference_or[8]));
  sg13g2_a22oi_1 ref_8_majority (.A1(reference[7]), .A2(reference_or[8]), .B1(reference[8]), .B2(reference_rb[8]), .Y(reference_b[8]));
  sg13g2_nand2_1 ref_8_q (.A(reference_b[8]), .B(ref_reset_b), .Y(reference[8]));

  sg13g2_inv_1 ref_9_r (.A(reference[10]), .Y(reference_rb[9]));
  sg13g2_or2_1 ref_9_or (.A(reference_rb[9]), .B(reference[9]), .X(reference_or[9]));
  sg13g2_a22oi_1 ref_9_majority (.A1(reference[8]), .A2(reference_or[9]), .B1(reference[9]), .B2(reference_rb[9]), .Y(reference_b[9]));
  sg13g2_inv_1 ref_9_q (.A(reference_b[9]), .Y(reference[9]));

  sg13g2_inv_1 ref_10_r (.A(reference[11]), .Y(reference_rb[10]));
  sg13g2_or2_1 ref_10_or (.A(reference_rb[10]), .B(reference[10]), .X(reference_or[10]));
  sg13g2_a22oi_1 ref_10_majority (.A1(reference[9]), .A2(reference_or[10]), .B1(reference[10]), .B2(reference_rb[10]), .Y(reference_b[10]));
  sg13g2_nor2_1 ref_10_q (.A(reference_reset), .B(reference_b[10]), .Y(reference[10]));

  sg13g2_inv_1 ref_11_r (.A(reference[12]), .Y(reference_rb[11]));
  sg13g2_or2_1 ref_11_or (.A(reference_rb[11]), .B(reference[11]), .X(reference_or[11]));
  sg13g2_a22oi_1 ref_11_majority (.A1(reference[10]), .A2(reference_or[11]), .B1(reference[11]), .B2(reference_rb[11]), .Y(reference_b[11]));
  sg13g2_inv_1 ref_11_q (.A(reference_b[11]), .Y(reference[11]));

  sg13g2_inv_1 ref_12_r (.A(reference[13]), .Y(reference_rb[12]));
  sg13g2_or2_1 ref_12_or (.A(reference_rb[12]), .B(reference[12]), .X(reference_or[12]));
  sg13g2_a22oi_1 ref_12_majority (.A1(reference[11]), .A2(reference_or[12]), .B1(reference[12]), .B2(reference_rb[12]), .Y(reference_b[12]));
  sg13g2_nand2_1 ref_12_q (.A(reference_b[12]), .B(ref_reset_b), .Y(reference[12]));

  sg13g2_inv_1 ref_13_r (.A(reference[14]), .Y(reference_rb[13]));
  sg13g2_or2_1 ref_13_or (.A(reference_rb[13]), .B(reference[13]), .X(reference_or[13]));
  sg13g2_a22oi_1 ref_13_majority (.A1(reference[12]), .A2(reference_or[13]), .B1(reference[13]), .B2(reference_rb[13]), .Y(reference_b[13]));
  sg13g2_inv_1 ref_13_q (.A(reference_b[13]), .Y(reference[13]));

  sg13g2_inv_1 ref_14_r (.A(reference[15]), .Y(reference_rb[14]));
  sg13g2_or2_1 ref_14_or (.A(reference_rb[14]), .B(reference[14]), .X(reference_or[14]));
  sg13g2_a22oi_1 ref_14_majority (.A1(reference[13]), .A2(reference_or[14]), .B1(reference[14]), .B2(reference_rb[14]), .Y(reference_b[14]));
  sg13g2_nor2_1 ref_14_q (.A(reference_reset), .B(reference_b[14]), .Y(reference[14]));

  sg13g2_inv_1 ref_15_r (.A(reference[0]), .Y(reference_rb[15]));
  sg13g2_or2_1 ref_15_or (.A(reference_rb[15]), .B(reference[15]), .X(reference_or[15]));
  sg13g2_a22oi_1 ref_15_majority (.A1(reference[14]), .A2(reference_or[15]), .B1(reference[15]), .B2(reference_rb[15]), .Y(reference_b[15]));
  sg13g2_inv_1 ref_15_q (.A(reference_b[15]), .Y(reference[15]));

  // reference ring tap
  wire ref_tap_b;
  sg13g2_inv_1 ref_tap_inv (.A(reference[0]), .Y(ref_tap_b));
  sg13g2_buf_1 ref_tap_buf (.A(ref_tap_b), .X(ref_tap));

  // four-stage Muller pipeline FIFO, four bits wide
  // Each stage's registers take the word at either edge of its C-element. The request chain
  // waits out CLK to Q and the next stage's setup, and the acknowledge delay waits out hold.
  wire [3:0] fifo_stage;
  wire [3:0] fifo_request_mid;
  wire [2:0] fifo_request;
  wire [3:1] fifo_ack;
  wire [3:0] fifo_data_0, fifo_data_1, fifo_data_2;

  // take the producer's word
  fr_strsr_1 fifo_0 (.F(in_req), .R(fifo_ack[1]), .RESET_B(fifo_reset_b), .Q(fifo_stage[0]));
  sg13g2_dlygate4sd3_1 fifo_0_request_0 (.A(fifo_stage[0]), .X(fifo_request_mid[0]));
  sg13g2_dlygate4sd1_1 fifo_0_request_1 (.A(fifo_request_mid[0]), .X(fifo_request[0]));
  sg13g2_dlygate4sd2_1 fifo_0_ack (.A(fifo_stage[0]), .X(in_ack));
  fr_detff_1 fifo_0_bit_0 (.D(in_data[0]), .CLK(fifo_stage[0]), .Q(fifo_data_0[0]));
  fr_detff_1 fifo_0_bit_1 (.D(in_data[1]), .CLK(fifo_stage[0]), .Q(fifo_data_0[1]));
  fr_detff_1 fifo_0_bit_2 (.D(in_data[2]), .CLK(fifo_stage[0]), .Q(fifo_data_0[2]));
  fr_detff_1 fifo_0_bit_3 (.D(in_data[3]), .CLK(fifo_stage[0]), .Q(fifo_data_0[3]));

  // pass the word on
  fr_strsr_1 fifo_1 (.F(fifo_request[0]), .R(fifo_ack[2]), .RESET_B(fifo_reset_b), .Q(fifo_stage[1]));
  sg13g2_dlygate4sd3_1 fifo_1_request_0 (.A(fifo_stage[1]), .X(fifo_request_mid[1]));
  sg13g2_dlygate4sd1_1 fifo_1_request_1 (.A(fifo_request_mid[1]), .X(fifo_request[1]));
  sg13g2_dlygate4sd2_1 fifo_1_ack (.A(fifo_stage[1]), .X(fifo_ack[1]));
  fr_detff_1 fifo_1_bit_0 (.D(fifo_data_0[0]), .CLK(fifo_stage[1]), .Q(fifo_data_1[0]));
  fr_detff_1 fifo_1_bit_1 (.D(fifo_data_0[1]), .CLK(fifo_stage[1]), .Q(fifo_data_1[1]));
  fr_detff_1 fifo_1_bit_2 (.D(fifo_data_0[2]), .CLK(fifo_stage[1]), .Q(fifo_data_1[2]));
  fr_detff_1 fifo_1_bit_3 (.D(fifo_data_0[3]), .CLK(fifo_stage[1]), .Q(fifo_data_1[3]));

  // pass the word on
  fr_strsr_1 fifo_2 (.F(fifo_request[1]), .R(fifo_ack[3]), .RESET_B(fifo_reset_b), .Q(fifo_stage[2]));
  sg13g2_dlygate4sd3_1 fifo_2_request_0 (.A(fifo_stage[2]), .X(fifo_request_mid[2]));
  sg13g2_dlygate4sd1_1 fifo_2_request_1 (.A(fifo_request_mid[2]), .X(fifo_request[2]));
  sg13g2_dlygate4sd2_1 fifo_2_ack (.A(fifo_stage[2]), .X(fifo_ack[2]));
  fr_detff_1 fifo_2_bit_0 (.D(fifo_data_1[0]), .CLK(fifo_stage[2]), .Q(fifo_data_2[0]));
  fr_detff_1 fifo_2_bit_1 (.D(fifo_data_1[1]), .CLK(fifo_stage[2]), .Q(fifo_data_2[1]));
  fr_detff_1 fifo_2_bit_2 (.D(fifo_data_1[2]), .CLK(fifo_stage[2]), .Q(fifo_data_2[2]));
  fr_detff_1 fifo_2_bit_3 (.D(fifo_data_1[3]), .CLK(fifo_stage[2]), .Q(fifo_data_2[3]));

  // hand the word to the consumer
  fr_strsr_1 fifo_3 (.F(fifo_request[2]), .R(out_ack), .RESET_B(fifo_reset_b), .Q(fifo_stage[3]));
  sg13g2_dlygate4sd3_1 fifo_3_request_0 (.A(fifo_stage[3]), .X(fifo_request_mid[3]));
  sg13g2_dlygate4sd1_1 fifo_3_request_1 (.A(fifo_request_mid[3]), .X(out_req));
  sg13g2_dlygate4sd2_1 fifo_3_ack (.A(fifo_stage[3]), .X(fifo_ack[3]));
  fr_detff_1 fifo_3_bit_0 (.D(fifo_data_2[0]), .CLK(fifo_stage[3]), .Q(out_data[0]));
  fr_detff_1 fifo_3_bit_1 (.D(fifo_data_2[1]), .CLK(fifo_stage[3]), .Q(out_data[1]));
  fr_detff_1 fifo_3_bit_2 (.D(fifo_data_2[2]), .CLK(fifo_stage[3]), .Q(out_data[2]));
  fr_detff_1 fifo_3_bit_3 (.D(fifo_data_2[3]), .CLK(fifo_stage[3]), .Q(out_data[3]));

  // spare cells
  // Each input has its own tie cell. The spares see every C-element input low and hold Q
  // low, and RESET_B and SET_B are tied high, which leaves reset and set inactive.
  wire spare_c2_a, spare_c2_b;
  sg13g2_tielo spare_tie_c2_a (.L_LO(spare_c2_a));
  sg13g2_tielo spare_tie_c2_b (.L_LO(spare_c2_b));
  fr_c2_1 spare_c2 (.A(spare_c2_a), .B(spare_c2_b), .Q());
  wire spare_c2r_a, spare_c2r_b, spare_c2r_reset_b;
  sg13g2_tielo spare_tie_c2r_a (.L_LO(spare_c2r_a));
  sg13g2_tielo spare_tie_c2r_b (.L_LO(spare_c2r_b));
  sg13g2_tiehi spare_tie_c2r_reset_b (.L_HI(spare_c2r_reset_b));
  fr_c2r_1 spare_c2r (.A(spare_c2r_a), .B(spare_c2r_b), .RESET_B(spare_c2r_reset_b), .Q());
  wire spare_c2x2_a, spare_c2x2_b;
  sg13g2_tielo spare_tie_c2x2_a (.L_LO(spare_c2x2_a));
  sg13g2_tielo spare_tie_c2x2_b (.L_LO(spare_c2x2_b));
  fr_c2_2 spare_c2x2 (.A(spare_c2x2_a), .B(spare_c2x2_b), .Q());
  wire spare_c2s_a, spare_c2s_b, spare_c2s_set_b;
  sg13g2_tielo spare_tie_c2s_a (.L_LO(spare_c2s_a));
  sg13g2_tielo spare_tie_c2s_b (.L_LO(spare_c2s_b));
  sg13g2_tiehi spare_tie_c2s_set_b (.L_HI(spare_c2s_set_b));
  fr_c2s_1 spare_c2s (.A(spare_c2s_a), .B(spare_c2s_b), .SET_B(spare_c2s_set_b), .Q());
  wire spare_c3_a, spare_c3_b, spare_c3_c;
  sg13g2_tielo spare_tie_c3_a (.L_LO(spare_c3_a));
  sg13g2_tielo spare_tie_c3_b (.L_LO(spare_c3_b));
  sg13g2_tielo spare_tie_c3_c (.L_LO(spare_c3_c));
  fr_c3_1 spare_c3 (.A(spare_c3_a), .B(spare_c3_b), .C(spare_c3_c), .Q());
endmodule
