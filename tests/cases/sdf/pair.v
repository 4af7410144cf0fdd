// Delay cell and double-edge flip-flop for the SDF tests
module sdf_pair (clk, d, a, q, y);
  input clk, d, a;
  output q, y;

  sg13g2_dlygate4sd3_1 delay_cell (.A(a), .X(y));
  fr_detff_1 capture (.D(d), .CLK(clk), .Q(q));
endmodule
