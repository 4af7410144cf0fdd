/* Test case: fr_detff_1 with flat setup and hold tables, in ns, for the sampler post step */
library (sampler_windows) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1");
    index_2 ("0.01, 1");
  }
  cell (fr_detff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.035, 0.035", "0.035, 0.035");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.01, -0.01", "-0.01, -0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.025, 0.025", "0.025, 0.025");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
    }
  }
}
