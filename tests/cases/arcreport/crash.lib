/* Test input of the arc report: a library group nested inside the library, as a bad merge
   of two Liberty files would leave it. OpenSTA 3.1 crashes with a segmentation fault while
   reading this file, so the arc report must fail. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  library (fickle_ring_ss) {
  }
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
