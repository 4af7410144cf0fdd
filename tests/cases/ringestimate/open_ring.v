// four-stage ring with a tap

module ring4 (reset_b, tap);
  input reset_b;
  output tap;

  wire [3:0] ring;
  wire spare;
  fr_strss_1 ring_0 (.F(ring[3]), .R(ring[1]), .SET_B(reset_b), .Q(ring[0]));
  fr_strs_1 ring_1 (.F(ring[0]), .R(ring[2]), .Q(spare));
  fr_strsr_1 ring_2 (.F(ring[1]), .R(ring[3]), .RESET_B(reset_b), .Q(ring[2]));
  fr_strs_1 ring_3 (.F(ring[2]), .R(ring[0]), .Q(ring[3]));
  sg13g2_inv_1 tap_inv (.A(ring[0]), .Y(tap));
endmodule
