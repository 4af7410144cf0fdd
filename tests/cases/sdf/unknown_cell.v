// An instance of a cell that no Liberty file holds
module unknown_cell (a, y);
  input a;
  output y;

  fr_nothing_1 gate (.A(a), .Y(y));
endmodule
