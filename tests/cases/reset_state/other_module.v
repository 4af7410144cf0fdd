// a netlist whose module is not fr_trng

module fr_ring (ring_reset_b, ring_tap);
  input ring_reset_b;
  output ring_tap;

  sg13g2_buf_1 tap_buf (.A(ring_reset_b), .X(ring_tap));
endmodule
