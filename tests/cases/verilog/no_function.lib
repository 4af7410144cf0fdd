/* Test input: fr_c2_1 without its statetable and without a function on Q, so the
   Verilog writer has nothing to model and must stop. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (fr_c2_1) {
    area : 16.3296;
    pin (Q) {
      direction : output;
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
