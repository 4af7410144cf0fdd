/* fr_c2_1 with flat tables: B is the slower input on the rising edge of Q and A on the falling one */
library (unequal_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (fr_c2_1) {
    area : 18.50688;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 200;
      when : "A&B&Q";
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (DELAY_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (DELAY_2x2) {
          values ("0.5, 0.5", "0.5, 0.5");
        }
        fall_transition (DELAY_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
        rise_transition (DELAY_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (DELAY_2x2) {
          values ("0.45, 0.45", "0.45, 0.45");
        }
        fall_transition (DELAY_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (POWER_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (POWER_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
