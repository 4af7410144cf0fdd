// fr_trng cut off inside an instance

module fr_trng (ring_reset_b, ring_tap, ref_reset_b, ref_tap, in_req, in_ack, out_req, out_ack);
  input ring_reset_b;
  output ring_tap;
  input ref_reset_b;
  output ref_tap;
  input in_req;
  output in_ack;
  output out_req;
  input out_ack;

  // self-timed ring of 16 stages and 8 tokens
  // While ring_reset_b is low the even stages are set and reset in turn and each odd
  // stage follows its F input, so the ring holds 1100 repeated.
  wire [15:0] ring;
  fr_strss_1 ring_0 (.F(ring[15]), .R(ring[1]), .SET_B(ring_reset_b), .Q(ring[0]));
  fr_strs_1 ring_1 (.F(ring[0]), .R(ring[2]), .Q(ring[1]));
  fr_strsr_1 ring_2 (.F(ring[1]), .R(ring[3]), .RESET_B(ring_reset_b), .Q(ring[2]));
  fr_strs_1 ring_3 (.F(ring[2]), .R(ring[4]), .Q(ring[3]));
  fr_strss_1 ring_4 (.F(ring[3]), .R(ring[5]),
