/* Test input of the arc report: the library group has no name. liberty-parser reads the
   file, OpenSTA stops with "library missing name", so the report must fail with
   OpenSTA's words. */
library () {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (fr_c2_1) {
    area : 16.3296;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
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
