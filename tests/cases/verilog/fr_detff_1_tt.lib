/* Test input of the Verilog writer with fr_detff_1 in the shape of lib/fickle_ring_tt.lib.
   The rising_edge tables are the first two rows and columns of sg13g2_dfrbpq_1 CLK to Q in
   the kit's sg13g2_stdcell_typ_1p20V_25C.lib. The falling_edge delays are made up to differ
   from them, and the constraints are those of tests/cases/constraints/plausible.json. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (fr_detff_1) {
    area : 27.216;
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, \
               R H : - : H, \
               F L : - : L, \
               F H : - : H, \
               L - : - : N, \
               H - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.156308, 0.221619", "0.193833, 0.259633");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0171605, 0.103075", "0.0171621, 0.103076");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.154252, 0.208924", "0.191806, 0.24679");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0145535, 0.0787171", "0.0145714, 0.0787181");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.168, 0.234", "0.205, 0.272");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0171605, 0.103075", "0.0171621, 0.103076");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.171, 0.226", "0.209, 0.264");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0145535, 0.0787171", "0.0145714, 0.0787181");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0026;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0064;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.071, 0.052, 0.024, -0.018", "0.183, 0.161, 0.131, 0.084", \
                  "0.322, 0.298, 0.266, 0.216", "0.548, 0.523, 0.489, 0.437");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.083, 0.061, 0.031, -0.012", "0.204, 0.179, 0.147, 0.098", \
                  "0.357, 0.331, 0.297, 0.244", "0.603, 0.576, 0.540, 0.486");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.066, 0.047, 0.019, -0.022", "0.176, 0.155, 0.125, 0.079", \
                  "0.314, 0.291, 0.259, 0.209", "0.538, 0.514, 0.481, 0.429");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.079, 0.058, 0.027, -0.015", "0.197, 0.173, 0.141, 0.093", \
                  "0.349, 0.323, 0.289, 0.237", "0.592, 0.565, 0.530, 0.477");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.031, -0.008, 0.027, 0.079", "-0.121, -0.097, -0.061, -0.009", \
                  "-0.243, -0.218, -0.181, -0.127", "-0.438, -0.412, -0.374, -0.318");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.024, -0.002, 0.034, 0.087", "-0.109, -0.086, -0.049, 0.004", \
                  "-0.226, -0.201, -0.164, -0.110", "-0.417, -0.391, -0.353, -0.297");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.018, 0.041, 0.076, 0.128", "-0.052, -0.029, 0.007, 0.059", \
                  "-0.173, -0.148, -0.111, -0.057", "-0.366, -0.340, -0.302, -0.246");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.025, 0.047, 0.083, 0.136", "-0.045, -0.022, 0.014, 0.067", \
                  "-0.161, -0.136, -0.099, -0.045", "-0.352, -0.326, -0.288, -0.232");
        }
      }
    }
  }
}
