// two-stage FIFO for the budget tests

module fifo2 (fifo_reset_b, in_req, in_ack, in_data, out_req, out_ack, out_data);
  input fifo_reset_b;
  input in_req;
  output in_ack;
  input [1:0] in_data;
  output out_req;
  input out_ack;
  output [1:0] out_data;

  wire [1:0] fifo_stage, fifo_request_mid;
  wire fifo_request_0, fifo_ack_1;
  wire [1:0] fifo_data_0;

  fr_strsr_1 fifo_0 (.F(in_req), .R(fifo_ack_1), .RESET_B(fifo_reset_b), .Q(fifo_stage[0]));
  sg13g2_dlygate4sd3_1 fifo_0_request_0 (.A(fifo_stage[0]), .X(fifo_request_mid[0]));
  sg13g2_dlygate4sd1_1 fifo_0_request_1 (.A(fifo_request_mid[0]), .X(fifo_request_0));
  sg13g2_dlygate4sd2_1 fifo_0_ack (.A(fifo_stage[0]), .X(in_ack));
  fr_detff_1 fifo_0_bit_0 (.D(in_data[0]), .CLK(fifo_stage[0]), .Q(fifo_data_0[0]));
  fr_detff_1 fifo_0_bit_1 (.D(in_data[1]), .CLK(fifo_stage[0]), .Q(fifo_data_0[1]));

  fr_strsr_1 fifo_1 (.F(fifo_request_0), .R(out_ack), .RESET_B(fifo_reset_b), .Q(fifo_stage[1]));
  sg13g2_dlygate4sd3_1 fifo_1_request_0 (.A(fifo_stage[1]), .X(fifo_request_mid[1]));
  sg13g2_dlygate4sd1_1 fifo_1_request_1 (.A(fifo_request_mid[1]), .X(out_req));
  sg13g2_dlygate4sd2_1 fifo_1_ack (.A(fifo_stage[1]), .X(fifo_ack_1));
  fr_detff_1 fifo_1_bit_0 (.D(fifo_data_0[0]), .CLK(fifo_stage[1]), .Q(out_data[0]));
  fr_detff_1 fifo_1_bit_1 (.D(fifo_data_0[1]), .CLK(fifo_stage[1]), .Q(out_data[1]));
endmodule
