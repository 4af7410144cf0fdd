// small block for the schematic writer

module block (reset_b, tap, spare_out);
  input reset_b;
  output tap;
  output spare_out;

  wire [1:0] ring;
  wire tap_b, low;
  fr_strss_1 ring_0 (.F(ring[1]), .R(ring[1]), .SET_B(reset_b), .Q(ring[0]));
  fr_strs_1 ring_1 (.F(ring[0]), .R(ring[0]), .Q(ring[1]));
  sg13g2_inv_1 tap_inv (.A(ring[0]), .Z(spare_out), .Y(tap_b));
  sg13g2_buf_1 tap_buf (.A(tap_b), .X(tap));
  sg13g2_tielo tie (.L_LO(low));
  fr_c2_1 spare (.A(low), .B(low), .Q());
  sg13g2_buf_1 spare_buf (.A(low), .X(spare_out));
endmodule
