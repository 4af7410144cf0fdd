// Setup violation under Icarus timing checks
`timescale 1ps/1ps

module register_probe (input D, input CLK, output reg Q);
  reg notifier;
  initial notifier = 1'b0;

  always @(posedge CLK) Q <= D;

  always @(notifier)
    if ($time > 0) $display("notifier toggled at %0t", $time);

  specify
    $setup(D, posedge CLK, 40, notifier);
    $hold(posedge CLK, D, 20, notifier);
  endspecify
endmodule

module timing_check_tb;
  reg D = 1'b0;
  reg CLK = 1'b0;
  wire Q;

  register_probe probe (.D(D), .CLK(CLK), .Q(Q));

  // change D 10 ps before the edge, inside the 40 ps setup window
  initial begin
    #1000 D = 1'b1;
    #10 CLK = 1'b1;
    #500 $display("Q=%b", Q);
    $finish;
  end
endmodule
