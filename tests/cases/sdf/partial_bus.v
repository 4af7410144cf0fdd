// A vector net with one bit left unused, which Icarus cannot annotate
module partial_bus (a, y);
  input [1:0] a;
  output [1:0] y;
  wire [1:0] middle;

  sg13g2_inv_1 first (.A(a[0]), .Y(middle[0]));
  sg13g2_inv_1 second (.A(middle[0]), .Y(y[0]));
  sg13g2_inv_1 third (.A(a[1]), .Y(y[1]));
endmodule
