library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.022718, 0.0868603, 0.130096, \
