// netcompare source case

module probe (req, ack, tap);
  input req;
  output ack;
  output tap;

  wire [1:0] node;
  wire tie_low, tie_high;

  fr_c2_1 stage (.A(req), .B(node[0]), .Q(ack));
  sg13g2_inv_1 ack_inv (.A(ack), .Y(node[0]));
  sg13g2_inv_1 tap_inv (.A(ack), .Y(node[1]));
  sg13g2_buf_1 tap_buf (.A(node[1]), .X(tap));
  sg13g2_tielo spare_low (.L_LO(tie_low));
  sg13g2_tiehi spare_high (.L_HI(tie_high));
  fr_strs_1 spare (.F(tie_low), .R(tie_high), .Q());
endmodule
