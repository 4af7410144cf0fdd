// A two-bit net on a one-bit pin, which iverilog warns about
module width_warning (a, y);
  input [1:0] a;
  output y;

  sg13g2_inv_1 gate (.A(a), .Y(y));
endmodule
