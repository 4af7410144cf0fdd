/* Test input: a Liberty file cut short inside the statetable of fr_c2_1, as a write
   that stopped early would leave it. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (fr_c2_1) {
    area : 16.3296;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
