/* Test input: the last statetable row of fr_c2_1 has a next state (Q) that is no
   statetable value, so the Verilog writer must stop with the row's number. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (fr_c2_1) {
    area : 16.3296;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : Q";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
  }
}
