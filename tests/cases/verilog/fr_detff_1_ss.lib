/* Test input of the Verilog writer with fr_detff_1 in the shape of lib/fickle_ring_ss.lib.
   The rising_edge tables are the first two rows and columns of sg13g2_dfrbpq_1 CLK to Q in
   the kit's sg13g2_stdcell_slow_1p08V_125C.lib. The falling_edge delays are made up to differ
   from them, and the constraints are those of tests/cases/constraints/plausible.json. */
library (fickle_ring_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
          values ("0.241692, 0.343959", "0.285578, 0.3879");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0265056, 0.159389", "0.0265215, 0.159418");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.240798, 0.330793", "0.284711, 0.374872");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.023342, 0.12969", "0.023343, 0.129691");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.259, 0.362", "0.303, 0.406");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0265056, 0.159389", "0.0265215, 0.159418");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.262, 0.351", "0.305, 0.396");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.023342, 0.12969", "0.023343, 0.129691");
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
          values ("0.124, 0.091, 0.043, -0.029", "0.316, 0.279, 0.228, 0.147", \
                  "0.553, 0.512, 0.458, 0.373", "0.937, 0.895, 0.837, 0.749");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.145, 0.107, 0.055, -0.019", "0.353, 0.310, 0.256, 0.172", \
                  "0.614, 0.569, 0.511, 0.421", "1.032, 0.986, 0.925, 0.833");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.115, 0.083, 0.035, -0.036", "0.304, 0.268, 0.217, 0.138", \
                  "0.540, 0.500, 0.446, 0.361", "0.920, 0.879, 0.823, 0.735");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.138, 0.101, 0.048, -0.024", "0.341, 0.300, 0.245, 0.163", \
                  "0.600, 0.556, 0.498, 0.408", "1.013, 0.967, 0.907, 0.816");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.049, -0.011, 0.045, 0.129", "-0.196, -0.157, -0.098, -0.013", \
                  "-0.391, -0.351, -0.291, -0.203", "-0.702, -0.661, -0.600, -0.510");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.038, -0.002, 0.056, 0.142", "-0.177, -0.139, -0.079, 0.008", \
                  "-0.364, -0.323, -0.263, -0.176", "-0.669, -0.627, -0.566, -0.476");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.031, 0.068, 0.125, 0.209", "-0.083, -0.046, 0.013, 0.097", \
                  "-0.279, -0.238, -0.178, -0.091", "-0.587, -0.545, -0.484, -0.394");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.043, 0.079, 0.137, 0.222", "-0.072, -0.035, 0.024, 0.109", \
                  "-0.259, -0.218, -0.159, -0.072", "-0.565, -0.523, -0.462, -0.372");
        }
      }
    }
  }
}
