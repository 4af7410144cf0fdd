// block with a bus port

module bus_block (data, tap);
  input [1:0] data;
  output tap;

  sg13g2_buf_1 tap_buf (.A(data[0]), .X(tap));
endmodule
