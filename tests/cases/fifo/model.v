// Behavioural two-phase FIFO for the FIFO testbench's own tests
`timescale 1ns/1ps
module fifo_model (fifo_reset_b, in_req, in_ack, in_data, out_req, out_ack, out_data);
  input fifo_reset_b;
  input in_req;
  output in_ack;
  input [3:0] in_data;
  output out_req;
  input out_ack;
  output [3:0] out_data;

  // stage state, requests and acknowledges
  reg [3:0] c;
  wire [4:0] req;
  wire [4:0] ack;
  reg [3:0] data [0:3];
  assign req[0] = in_req;
  assign ack[4] = out_ack;
  assign in_ack = ack[0];
  assign out_req = req[4];
  assign out_data = data[3];

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      // C(F, not R) with reset
      always @(req[i] or ack[i + 1] or fifo_reset_b) begin
        if (!fifo_reset_b) c[i] <= #0.2 1'b0;
        else if (req[i] != c[i] && ack[i + 1] == c[i]) c[i] <= #0.2 req[i];
      end

      // registers on both edges of the stage
      if (i == 0) begin : first
        always @(c[i]) if (fifo_reset_b) data[i] <= #0.3 in_data;
      end else begin : next
        always @(c[i]) if (fifo_reset_b) data[i] <= #0.3 data[i - 1];
      end

      assign #0.6 req[i + 1] = c[i];
      assign #0.3 ack[i] = c[i];
    end
  endgenerate

  initial c = 4'b0000;
endmodule
