/* Test input of the Verilog writer in the shape of lib/fickle_ring_tt.lib, with fr_c2_1,
   fr_strs_1 and fr_c3_1. The timing, power and pin numbers are copied from sg13g2_and2_1,
   sg13g2_inv_1, sg13g2_nor2_1, sg13g2_and3_1 and sg13g2_antennanp of the kit's
   sg13g2_stdcell_typ_1p20V_25C.lib. */
library (fickle_ring_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (fickle_ring_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fickle_ring_tt;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (fr_c2_1) {
    area : 16.3296;
    cell_leakage_power : 148.2;
    leakage_power () {
      value : 131.6;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 139.8;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 144.1;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 152.9;
      when : "A&B&Q";
    }
    leakage_power () {
      value : 157.3;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 163.5;
      when : "!A&B&Q";
    }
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0662975, 0.135082, 0.178785, 0.250414, 0.370133, 0.569514, 0.901405", \
            "0.0984872, 0.168245, 0.211872, 0.283658, 0.403311, 0.603293, 0.934841", \
            "0.119611, 0.190195, 0.234048, 0.305842, 0.425474, 0.624939, 0.957404", \
            "0.149466, 0.222967, 0.266575, 0.337999, 0.457728, 0.657588, 0.989787", \
            "0.189275, 0.270038, 0.31354, 0.384691, 0.503639, 0.703789, 1.03538", \
            "0.24278, 0.336912, 0.380839, 0.4522, 0.570777, 0.769751, 1.10164", \
            "0.314294, 0.430414, 0.478318, 0.550556, 0.670703, 0.870141, 1.2022" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187772, 0.105125, 0.167479, 0.271074, 0.444597, 0.734154, 1.21629", \
            "0.0213965, 0.105759, 0.167777, 0.27122, 0.444749, 0.734648, 1.21634", \
            "0.0246801, 0.106849, 0.168576, 0.271626, 0.44489, 0.735564, 1.21669", \
            "0.0308558, 0.108544, 0.169536, 0.27257, 0.445824, 0.735565, 1.2167", \
            "0.0407947, 0.112852, 0.171806, 0.273511, 0.446666, 0.735648, 1.21717", \
            "0.055111, 0.123683, 0.17814, 0.277036, 0.448348, 0.736901, 1.21836", \
            "0.075744, 0.14767, 0.196277, 0.288517, 0.45586, 0.741699, 1.22163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0563805, 0.112298, 0.147222, 0.204624, 0.300712, 0.460432, 0.726591", \
            "0.0899375, 0.147249, 0.182314, 0.239771, 0.335786, 0.49548, 0.761665", \
            "0.110853, 0.169767, 0.205039, 0.262522, 0.358589, 0.518246, 0.784509", \
            "0.140165, 0.202738, 0.237988, 0.295713, 0.391837, 0.551474, 0.817923", \
            "0.17905, 0.249424, 0.284744, 0.342241, 0.438109, 0.597907, 0.863936", \
            "0.227488, 0.309959, 0.347951, 0.405457, 0.50094, 0.660734, 0.925887", \
            "0.285461, 0.388652, 0.430163, 0.490395, 0.588358, 0.747735, 1.01289" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147553, 0.0796994, 0.126255, 0.203804, 0.333772, 0.550821, 0.911366", \
            "0.017429, 0.0804981, 0.126731, 0.203966, 0.333773, 0.550822, 0.911508", \
            "0.0208264, 0.0818642, 0.1275, 0.204538, 0.334081, 0.550823, 0.912168", \
            "0.0267873, 0.0845455, 0.1293, 0.205708, 0.334954, 0.55095, 0.912169", \
            "0.0363697, 0.0904452, 0.132872, 0.207719, 0.33634, 0.55212, 0.912574", \
            "0.050592, 0.103407, 0.142055, 0.213162, 0.339043, 0.554522, 0.913923", \
            "0.071929, 0.128001, 0.162661, 0.228147, 0.350129, 0.561209, 0.91841" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0708644, 0.139707, 0.183297, 0.254913, 0.374553, 0.573992, 0.906072", \
            "0.101782, 0.171414, 0.21506, 0.286705, 0.406499, 0.60576, 0.938076", \
            "0.12286, 0.19369, 0.237393, 0.309169, 0.428788, 0.628273, 0.960245", \
            "0.153264, 0.226618, 0.270243, 0.341977, 0.461873, 0.661303, 0.993491", \
            "0.194895, 0.275986, 0.319144, 0.390797, 0.510158, 0.709518, 1.04161", \
            "0.249501, 0.343695, 0.388548, 0.460117, 0.57928, 0.778562, 1.11102", \
            "0.321032, 0.436225, 0.485923, 0.559083, 0.679413, 0.879465, 1.2122" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187577, 0.105137, 0.167396, 0.271026, 0.444545, 0.734119, 1.21661", \
            "0.0205748, 0.105566, 0.16763, 0.271029, 0.444818, 0.734427, 1.21662", \
            "0.0228192, 0.106358, 0.168145, 0.271394, 0.444819, 0.735596, 1.21663", \
            "0.0277285, 0.108079, 0.169129, 0.271956, 0.445194, 0.735597, 1.21664", \
            "0.0363247, 0.112893, 0.171538, 0.27308, 0.446014, 0.735598, 1.21686", \
            "0.049455, 0.122896, 0.178114, 0.27672, 0.447758, 0.736162, 1.21798", \
            "0.067912, 0.144413, 0.196097, 0.288398, 0.455347, 0.740857, 1.22061" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0614448, 0.117965, 0.153018, 0.210706, 0.306659, 0.466508, 0.732921", \
            "0.0973659, 0.155017, 0.190214, 0.247848, 0.344, 0.503835, 0.770086", \
            "0.120862, 0.179861, 0.215178, 0.272913, 0.36892, 0.528953, 0.795142", \
            "0.154212, 0.216689, 0.252002, 0.309939, 0.406068, 0.566132, 0.832455", \
            "0.199945, 0.269128, 0.304506, 0.362277, 0.458214, 0.618285, 0.88465", \
            "0.256306, 0.336777, 0.373573, 0.431159, 0.526749, 0.68673, 0.952606", \
            "0.325908, 0.424188, 0.463893, 0.524454, 0.62005, 0.77953, 1.04597" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153641, 0.0802644, 0.126678, 0.204226, 0.334225, 0.550846, 0.912118", \
            "0.0175329, 0.0808751, 0.127135, 0.204473, 0.334724, 0.550847, 0.912279", \
            "0.0204121, 0.0819958, 0.127748, 0.204754, 0.334725, 0.552846, 0.91228", \
            "0.0260348, 0.0843819, 0.12925, 0.205816, 0.335148, 0.552847, 0.912281", \
            "0.0349051, 0.0898265, 0.132638, 0.207687, 0.336524, 0.552848, 0.912596", \
            "0.048044, 0.10074, 0.140513, 0.212317, 0.338878, 0.554679, 0.914192", \
            "0.067184, 0.120911, 0.15696, 0.225023, 0.346936, 0.559335, 0.918142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00652414, 0.00694363, 0.00696982, 0.00693834, 0.0068168, 0.00664278, 0.00661157", \
            "0.00627321, 0.00660274, 0.00672552, 0.00662353, 0.00652181, 0.00641865, 0.00638002", \
            "0.00632955, 0.00655746, 0.00658126, 0.00667743, 0.00652024, 0.00643698, 0.00642429", \
            "0.00658555, 0.00673272, 0.00679911, 0.0067042, 0.00670549, 0.00657036, 0.00637124", \
            "0.00733735, 0.00735727, 0.0074127, 0.00741796, 0.00726614, 0.0071943, 0.00695278", \
            "0.00913405, 0.00891492, 0.00891196, 0.00895169, 0.00892034, 0.00887152, 0.00833385", \
            "0.0131505, 0.0125227, 0.0125368, 0.012447, 0.0124914, 0.0124477, 0.012493" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00564251, 0.00613315, 0.0061327, 0.00609611, 0.00603038, 0.00586135, 0.00546974", \
            "0.00532497, 0.0057361, 0.00584658, 0.00577882, 0.00570704, 0.00552559, 0.00522724", \
            "0.00536391, 0.00570788, 0.00572356, 0.00580681, 0.0058202, 0.00554386, 0.00527954", \
            "0.00566175, 0.00593869, 0.0060229, 0.00597844, 0.00589846, 0.00622618, 0.00642604", \
            "0.00642731, 0.00657695, 0.00665398, 0.00676291, 0.00676774, 0.00648621, 0.0067439", \
            "0.00831677, 0.00820437, 0.00831283, 0.0082472, 0.00832888, 0.00842137, 0.00787948", \
            "0.0124226, 0.0118138, 0.0117877, 0.0117031, 0.0118842, 0.0118087, 0.0116885" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00794628, 0.00835555, 0.00835794, 0.00831619, 0.00821453, 0.00799925, 0.0080724", \
            "0.00769558, 0.00806195, 0.00815991, 0.0080423, 0.00795919, 0.00776853, 0.00771811", \
            "0.00764991, 0.00795531, 0.00799066, 0.00814362, 0.00796518, 0.00781929, 0.00765331", \
            "0.00771968, 0.0079266, 0.00794243, 0.00786801, 0.00796456, 0.00772345, 0.00766425", \
            "0.00818019, 0.00832176, 0.00832261, 0.0083571, 0.00817758, 0.00813234, 0.00791194", \
            "0.00961323, 0.00950977, 0.00951688, 0.00953606, 0.00955305, 0.0095271, 0.00907559", \
            "0.0130978, 0.0125778, 0.0126813, 0.0126067, 0.0126219, 0.0126433, 0.0126699" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00577419, 0.00624366, 0.00623267, 0.00623893, 0.00616056, 0.00595863, 0.00568615", \
            "0.00553673, 0.00594356, 0.00604359, 0.00605179, 0.00598999, 0.00575146, 0.00551858", \
            "0.00559117, 0.0059017, 0.00592257, 0.00602079, 0.00603281, 0.00602219, 0.00543393", \
            "0.00584889, 0.00611995, 0.00618702, 0.00619028, 0.0060957, 0.0063963, 0.0060843", \
            "0.00659256, 0.00670958, 0.00678767, 0.00689115, 0.00686936, 0.00652958, 0.00692507", \
            "0.00842594, 0.00825077, 0.00832125, 0.00830017, 0.00830697, 0.0084435, 0.00786196", \
            "0.0122583, 0.0116218, 0.0115748, 0.0116977, 0.0115834, 0.0115608, 0.011552" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00254256;
      rise_capacitance : 0.00254437;
      fall_capacitance : 0.00254074;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00253612;
      rise_capacitance : 0.0025895;
      fall_capacitance : 0.00248274;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
  }
  cell (fr_strs_1) {
    area : 16.3296;
    cell_leakage_power : 151.7;
    leakage_power () {
      value : 140.2;
      when : "!F&R&!Q";
    }
    leakage_power () {
      value : 138.5;
      when : "!F&!R&!Q";
    }
    leakage_power () {
      value : 149.9;
      when : "F&R&!Q";
    }
    leakage_power () {
      value : 155.0;
      when : "F&!R&Q";
    }
    leakage_power () {
      value : 160.4;
      when : "!F&!R&Q";
    }
    leakage_power () {
      value : 156.8;
      when : "F&R&Q";
    }
    statetable ("F R", "IQ") {
      table : "H L : - : H, \
               L H : - : L, \
               L L : - : N, \
               H H : - : N";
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
        related_pin : "F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0662975, 0.135082, 0.178785, 0.250414, 0.370133, 0.569514, 0.901405", \
            "0.0984872, 0.168245, 0.211872, 0.283658, 0.403311, 0.603293, 0.934841", \
            "0.119611, 0.190195, 0.234048, 0.305842, 0.425474, 0.624939, 0.957404", \
            "0.149466, 0.222967, 0.266575, 0.337999, 0.457728, 0.657588, 0.989787", \
            "0.189275, 0.270038, 0.31354, 0.384691, 0.503639, 0.703789, 1.03538", \
            "0.24278, 0.336912, 0.380839, 0.4522, 0.570777, 0.769751, 1.10164", \
            "0.314294, 0.430414, 0.478318, 0.550556, 0.670703, 0.870141, 1.2022" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187772, 0.105125, 0.167479, 0.271074, 0.444597, 0.734154, 1.21629", \
            "0.0213965, 0.105759, 0.167777, 0.27122, 0.444749, 0.734648, 1.21634", \
            "0.0246801, 0.106849, 0.168576, 0.271626, 0.44489, 0.735564, 1.21669", \
            "0.0308558, 0.108544, 0.169536, 0.27257, 0.445824, 0.735565, 1.2167", \
            "0.0407947, 0.112852, 0.171806, 0.273511, 0.446666, 0.735648, 1.21717", \
            "0.055111, 0.123683, 0.17814, 0.277036, 0.448348, 0.736901, 1.21836", \
            "0.075744, 0.14767, 0.196277, 0.288517, 0.45586, 0.741699, 1.22163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0563805, 0.112298, 0.147222, 0.204624, 0.300712, 0.460432, 0.726591", \
            "0.0899375, 0.147249, 0.182314, 0.239771, 0.335786, 0.49548, 0.761665", \
            "0.110853, 0.169767, 0.205039, 0.262522, 0.358589, 0.518246, 0.784509", \
            "0.140165, 0.202738, 0.237988, 0.295713, 0.391837, 0.551474, 0.817923", \
            "0.17905, 0.249424, 0.284744, 0.342241, 0.438109, 0.597907, 0.863936", \
            "0.227488, 0.309959, 0.347951, 0.405457, 0.50094, 0.660734, 0.925887", \
            "0.285461, 0.388652, 0.430163, 0.490395, 0.588358, 0.747735, 1.01289" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147553, 0.0796994, 0.126255, 0.203804, 0.333772, 0.550821, 0.911366", \
            "0.017429, 0.0804981, 0.126731, 0.203966, 0.333773, 0.550822, 0.911508", \
            "0.0208264, 0.0818642, 0.1275, 0.204538, 0.334081, 0.550823, 0.912168", \
            "0.0267873, 0.0845455, 0.1293, 0.205708, 0.334954, 0.55095, 0.912169", \
            "0.0363697, 0.0904452, 0.132872, 0.207719, 0.33634, 0.55212, 0.912574", \
            "0.050592, 0.103407, 0.142055, 0.213162, 0.339043, 0.554522, 0.913923", \
            "0.071929, 0.128001, 0.162661, 0.228147, 0.350129, 0.561209, 0.91841" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419479, 0.172917, 0.262696, 0.410879, 0.65908, 1.07259, 1.76256", \
            "0.0656106, 0.20404, 0.294121, 0.442904, 0.691418, 1.10509, 1.79543", \
            "0.078468, 0.231196, 0.322426, 0.471306, 0.720053, 1.13415, 1.82326", \
            "0.0942048, 0.278964, 0.376611, 0.528871, 0.778382, 1.19248, 1.88214", \
            "0.113173, 0.354733, 0.468592, 0.635964, 0.89528, 1.31255, 2.0027", \
            "0.138483, 0.462657, 0.607311, 0.806095, 1.09842, 1.54006, 2.23976", \
            "0.171975, 0.607649, 0.801928, 1.06065, 1.41535, 1.92632, 2.68189" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271739, 0.207136, 0.332565, 0.539472, 0.886402, 1.46516, 2.42828", \
            "0.0364, 0.208441, 0.33268, 0.539578, 0.886456, 1.46531, 2.42929", \
            "0.046438, 0.215272, 0.335914, 0.540365, 0.887588, 1.46532, 2.4293", \
            "0.0653426, 0.237749, 0.353013, 0.550081, 0.889951, 1.46572, 2.42931", \
            "0.10007, 0.288755, 0.40119, 0.589986, 0.914902, 1.47539, 2.43063", \
            "0.154014, 0.381938, 0.500848, 0.687899, 1.00264, 1.53623, 2.45761", \
            "0.236206, 0.538701, 0.677872, 0.880107, 1.20008, 1.72303, 2.60487" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025147, 0.0766595, 0.111257, 0.168277, 0.263659, 0.422567, 0.687349", \
            "0.0514367, 0.123247, 0.160424, 0.218452, 0.313842, 0.472716, 0.7375", \
            "0.0665129, 0.158645, 0.202051, 0.265063, 0.362905, 0.521918, 0.786488", \
            "0.0866908, 0.21205, 0.267323, 0.343777, 0.45335, 0.618683, 0.883989", \
            "0.113926, 0.290583, 0.365769, 0.466, 0.602317, 0.793894, 1.07699", \
            "0.148626, 0.400171, 0.507214, 0.64446, 0.829718, 1.07396, 1.41199", \
            "0.191444, 0.541828, 0.697173, 0.897456, 1.15292, 1.49153, 1.93182" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145775, 0.0801875, 0.12688, 0.204148, 0.333503, 0.549046, 0.908295", \
            "0.0300031, 0.0932289, 0.135215, 0.208043, 0.334351, 0.549047, 0.908407", \
            "0.0423256, 0.112728, 0.153855, 0.222379, 0.34213, 0.551152, 0.908408", \
            "0.062613, 0.148937, 0.193238, 0.261463, 0.374404, 0.569729, 0.914979", \
            "0.0944669, 0.212057, 0.263374, 0.338998, 0.454331, 0.641218, 0.960511", \
            "0.143999, 0.316438, 0.382199, 0.474305, 0.604595, 0.802122, 1.11333", \
            "0.222313, 0.482728, 0.579022, 0.697684, 0.863295, 1.09013, 1.43528" \
          );
        }
      }
      internal_power () {
        related_pin : "F";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00652414, 0.00694363, 0.00696982, 0.00693834, 0.0068168, 0.00664278, 0.00661157", \
            "0.00627321, 0.00660274, 0.00672552, 0.00662353, 0.00652181, 0.00641865, 0.00638002", \
            "0.00632955, 0.00655746, 0.00658126, 0.00667743, 0.00652024, 0.00643698, 0.00642429", \
            "0.00658555, 0.00673272, 0.00679911, 0.0067042, 0.00670549, 0.00657036, 0.00637124", \
            "0.00733735, 0.00735727, 0.0074127, 0.00741796, 0.00726614, 0.0071943, 0.00695278", \
            "0.00913405, 0.00891492, 0.00891196, 0.00895169, 0.00892034, 0.00887152, 0.00833385", \
            "0.0131505, 0.0125227, 0.0125368, 0.012447, 0.0124914, 0.0124477, 0.012493" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00564251, 0.00613315, 0.0061327, 0.00609611, 0.00603038, 0.00586135, 0.00546974", \
            "0.00532497, 0.0057361, 0.00584658, 0.00577882, 0.00570704, 0.00552559, 0.00522724", \
            "0.00536391, 0.00570788, 0.00572356, 0.00580681, 0.0058202, 0.00554386, 0.00527954", \
            "0.00566175, 0.00593869, 0.0060229, 0.00597844, 0.00589846, 0.00622618, 0.00642604", \
            "0.00642731, 0.00657695, 0.00665398, 0.00676291, 0.00676774, 0.00648621, 0.0067439", \
            "0.00831677, 0.00820437, 0.00831283, 0.0082472, 0.00832888, 0.00842137, 0.00787948", \
            "0.0124226, 0.0118138, 0.0117877, 0.0117031, 0.0118842, 0.0118087, 0.0116885" \
          );
        }
      }
      internal_power () {
        related_pin : "R";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00431785, 0.00452943, 0.00451079, 0.00444364, 0.00433371, 0.00433517, 0.00421642", \
            "0.00414371, 0.00435236, 0.00436145, 0.00434904, 0.00426415, 0.00428918, 0.00428829", \
            "0.00413259, 0.00431249, 0.00432554, 0.00428404, 0.00429301, 0.00419622, 0.00418304", \
            "0.00424651, 0.00425762, 0.00427201, 0.00424123, 0.00421994, 0.00421238, 0.0041844", \
            "0.00485473, 0.00448129, 0.00439315, 0.00429707, 0.00449539, 0.00437085, 0.00417256", \
            "0.0066978, 0.00538384, 0.00512674, 0.00488461, 0.00452204, 0.00446321, 0.00423297", \
            "0.0110067, 0.00817966, 0.00746966, 0.00677796, 0.00614427, 0.00539682, 0.00493299" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00202764, 0.00213325, 0.00207201, 0.00200952, 0.00190796, 0.00173651, 0.00140699", \
            "0.00179735, 0.00195643, 0.00197647, 0.00205843, 0.00214502, 0.00168893, 0.00143292", \
            "0.0018451, 0.00196139, 0.00193486, 0.00191522, 0.00197558, 0.00169131, 0.00132002", \
            "0.00218264, 0.00201527, 0.00201581, 0.00194208, 0.00184204, 0.00207944, 0.00167517", \
            "0.00304707, 0.00234775, 0.00227434, 0.00222861, 0.00206583, 0.00165318, 0.00195489", \
            "0.00497732, 0.00358805, 0.00326859, 0.00291419, 0.00268215, 0.00241257, 0.00174802", \
            "0.00924748, 0.00687491, 0.00598943, 0.00518905, 0.00433065, 0.00374516, 0.00309802" \
          );
        }
      }
    }
    pin (F) {
      direction : input;
      capacitance : 0.00254256;
      rise_capacitance : 0.00254437;
      fall_capacitance : 0.00254074;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
    pin (R) {
      direction : input;
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
      fall_capacitance : 0.00281571;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
  }
  cell (fr_c3_1) {
    area : 21.7728;
    cell_leakage_power : 171.4;
    leakage_power () {
      value : 158.0;
      when : "!A&!B&!C&!Q";
    }
    leakage_power () {
      value : 186.9;
      when : "A&B&C&Q";
    }
    statetable ("A B C", "IQ") {
      table : "L L L : - : L, \
               H H H : - : H, \
               L L H : - : N, \
               L H L : - : N, \
               L H H : - : N, \
               H L L : - : N, \
               H L H : - : N, \
               H H L : - : N";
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
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0899004, 0.165508, 0.209471, 0.281288, 0.400776, 0.599982, 0.93139", \
            "0.1217, 0.197818, 0.242069, 0.313883, 0.43344, 0.632438, 0.963896", \
            "0.144849, 0.222502, 0.266775, 0.338806, 0.458543, 0.657591, 0.989024", \
            "0.178454, 0.258423, 0.302779, 0.374426, 0.494357, 0.693771, 1.02473", \
            "0.226037, 0.313478, 0.357944, 0.429448, 0.548757, 0.747438, 1.07902", \
            "0.290366, 0.391842, 0.437284, 0.509197, 0.628273, 0.826591, 1.15729", \
            "0.379862, 0.503933, 0.553789, 0.627627, 0.746553, 0.945485, 1.27672" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245484, 0.109023, 0.169958, 0.272552, 0.445401, 0.734267, 1.21593", \
            "0.0262685, 0.109738, 0.170398, 0.272599, 0.44805, 0.734485, 1.2161", \
            "0.029111, 0.111059, 0.171374, 0.273289, 0.448051, 0.734623, 1.21611", \
            "0.0347395, 0.113524, 0.173048, 0.274635, 0.448052, 0.735067, 1.21612", \
            "0.0447354, 0.118193, 0.175643, 0.275968, 0.448231, 0.736371, 1.21691", \
            "0.059206, 0.129568, 0.183413, 0.280176, 0.449577, 0.737623, 1.21864", \
            "0.080304, 0.155645, 0.202879, 0.292808, 0.457387, 0.741785, 1.22076" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603311, 0.11736, 0.152359, 0.209954, 0.305861, 0.465554, 0.731839", \
            "0.0950463, 0.153547, 0.18865, 0.246168, 0.342223, 0.501956, 0.768754", \
            "0.117302, 0.177467, 0.212699, 0.270265, 0.366204, 0.526106, 0.792165", \
            "0.148083, 0.212674, 0.248002, 0.305694, 0.401699, 0.561547, 0.82798", \
            "0.188985, 0.262033, 0.298036, 0.355207, 0.450967, 0.610199, 0.876677", \
            "0.238122, 0.325056, 0.362373, 0.420243, 0.516256, 0.675306, 0.940994", \
            "0.29496, 0.403625, 0.446033, 0.507632, 0.604822, 0.764567, 1.03049" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015458, 0.0800708, 0.126381, 0.2039, 0.333763, 0.550372, 0.911817", \
            "0.0179556, 0.0808011, 0.126784, 0.204058, 0.335809, 0.550523, 0.91199", \
            "0.021243, 0.0822507, 0.127641, 0.204578, 0.33581, 0.550524, 0.911991", \
            "0.0273313, 0.0851136, 0.129584, 0.205592, 0.335811, 0.55073, 0.911992", \
            "0.0370478, 0.0919471, 0.134182, 0.208006, 0.336278, 0.552067, 0.912268", \
            "0.051411, 0.104966, 0.14289, 0.213775, 0.339378, 0.554125, 0.913655", \
            "0.072604, 0.130872, 0.164594, 0.229651, 0.350167, 0.560675, 0.918453" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0991048, 0.174572, 0.218677, 0.290269, 0.409874, 0.608918, 0.940411", \
            "0.129781, 0.205969, 0.250111, 0.321909, 0.441341, 0.640349, 0.971786", \
            "0.152556, 0.230409, 0.27465, 0.346648, 0.466386, 0.665333, 0.997062", \
            "0.186527, 0.267492, 0.311633, 0.383739, 0.503387, 0.701837, 1.03332", \
            "0.234867, 0.322889, 0.367178, 0.438386, 0.558913, 0.758174, 1.09012", \
            "0.300565, 0.402416, 0.448567, 0.520572, 0.640538, 0.838875, 1.17102", \
            "0.391261, 0.51569, 0.567002, 0.641074, 0.761564, 0.960369, 1.2917" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245737, 0.109069, 0.170148, 0.27248, 0.445389, 0.734575, 1.21578", \
            "0.025661, 0.109552, 0.170189, 0.272569, 0.446508, 0.734576, 1.21579", \
            "0.0278855, 0.110698, 0.170949, 0.273071, 0.446509, 0.734577, 1.21619", \
            "0.032273, 0.113232, 0.172682, 0.274079, 0.44651, 0.734864, 1.2162", \
            "0.0410089, 0.117996, 0.175533, 0.275847, 0.447515, 0.735759, 1.21655", \
            "0.054438, 0.12976, 0.183468, 0.280074, 0.448994, 0.736956, 1.21762", \
            "0.073573, 0.154036, 0.203562, 0.293085, 0.457439, 0.741086, 1.22005" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0656577, 0.1233, 0.158554, 0.216025, 0.312122, 0.472035, 0.738394", \
            "0.102498, 0.161188, 0.196473, 0.254147, 0.350312, 0.510173, 0.776378", \
            "0.126763, 0.187159, 0.222501, 0.280332, 0.376346, 0.536444, 0.802641", \
            "0.161503, 0.22569, 0.261164, 0.319097, 0.415339, 0.575236, 0.841622", \
            "0.20901, 0.28044, 0.316142, 0.374215, 0.47055, 0.62985, 0.896479", \
            "0.266823, 0.351106, 0.388785, 0.446504, 0.542639, 0.702145, 0.968107", \
            "0.333945, 0.437544, 0.479415, 0.539161, 0.636429, 0.795597, 1.06211" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160671, 0.0805134, 0.126875, 0.20414, 0.334054, 0.550644, 0.911712", \
            "0.0181056, 0.0811229, 0.127213, 0.204404, 0.334873, 0.550645, 0.911713", \
            "0.0209263, 0.0823265, 0.127924, 0.204721, 0.334874, 0.551974, 0.911714", \
            "0.0266849, 0.084976, 0.129616, 0.205776, 0.335001, 0.551975, 0.911991", \
            "0.0357138, 0.0907079, 0.13338, 0.208, 0.336262, 0.552374, 0.912468", \
            "0.048986, 0.102649, 0.142313, 0.213131, 0.339096, 0.554233, 0.914173", \
            "0.068527, 0.125198, 0.160468, 0.2258, 0.34749, 0.558992, 0.917336" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102966, 0.178324, 0.22243, 0.294124, 0.413739, 0.612853, 0.944214", \
            "0.132, 0.208011, 0.252019, 0.323793, 0.443281, 0.642261, 0.973695", \
            "0.152779, 0.230248, 0.274508, 0.346346, 0.466001, 0.665074, 0.997022", \
            "0.18448, 0.264937, 0.309197, 0.381143, 0.500783, 0.699853, 1.03113", \
            "0.230182, 0.31692, 0.361601, 0.433694, 0.553215, 0.752401, 1.08406", \
            "0.288852, 0.39, 0.4359, 0.508476, 0.62829, 0.827051, 1.15799", \
            "0.366046, 0.489932, 0.541633, 0.617824, 0.73948, 0.938305, 1.27002" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246386, 0.109042, 0.17017, 0.272405, 0.445368, 0.734261, 1.21552", \
            "0.0252794, 0.10937, 0.170171, 0.27254, 0.445668, 0.734497, 1.21582", \
            "0.0268153, 0.110363, 0.170678, 0.272823, 0.445669, 0.734498, 1.21643", \
            "0.0301143, 0.112764, 0.172209, 0.273677, 0.446057, 0.734499, 1.21644", \
            "0.0374727, 0.117097, 0.175196, 0.275366, 0.446892, 0.73514, 1.21645", \
            "0.050209, 0.129523, 0.183665, 0.280161, 0.448956, 0.736317, 1.21708", \
            "0.069237, 0.153206, 0.203573, 0.294515, 0.458401, 0.740922, 1.21968" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0691248, 0.127808, 0.163167, 0.220994, 0.317289, 0.477243, 0.743771", \
            "0.107598, 0.167, 0.202496, 0.260353, 0.356611, 0.516647, 0.782975", \
            "0.133672, 0.194448, 0.230026, 0.287952, 0.384342, 0.544417, 0.810937", \
            "0.171955, 0.236009, 0.271603, 0.329525, 0.425936, 0.586035, 0.852555", \
            "0.224921, 0.29634, 0.33174, 0.389874, 0.486123, 0.646142, 0.912649", \
            "0.289271, 0.372907, 0.411, 0.468294, 0.564599, 0.724253, 0.990121", \
            "0.369636, 0.471019, 0.512221, 0.572568, 0.667637, 0.828499, 1.09372" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167522, 0.0813574, 0.127596, 0.204808, 0.334653, 0.551068, 0.912031", \
            "0.0183841, 0.0818432, 0.127762, 0.204966, 0.334842, 0.551069, 0.912032", \
            "0.0211643, 0.0828323, 0.128595, 0.205311, 0.335011, 0.552985, 0.912033", \
            "0.0264661, 0.0852925, 0.129986, 0.206365, 0.335411, 0.552986, 0.912666", \
            "0.0350989, 0.0910196, 0.133552, 0.208294, 0.336581, 0.552987, 0.913149", \
            "0.048083, 0.101653, 0.141728, 0.213065, 0.339121, 0.554304, 0.914338", \
            "0.06626, 0.122317, 0.158196, 0.225552, 0.346571, 0.558957, 0.91791" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00744369, 0.00781223, 0.0078427, 0.00782319, 0.00771157, 0.00753439, 0.00762511", \
            "0.00718327, 0.00748697, 0.00753349, 0.00761237, 0.00768226, 0.00726557, 0.00730274", \
            "0.00725341, 0.00743606, 0.00748207, 0.00764758, 0.00757968, 0.00727368, 0.00726374", \
            "0.00752263, 0.007583, 0.00762211, 0.00750239, 0.00757641, 0.00748268, 0.00734791", \
            "0.00817719, 0.00810364, 0.00816288, 0.00818376, 0.00802606, 0.00789584, 0.00760867", \
            "0.00990034, 0.00952076, 0.00955266, 0.00956883, 0.0096096, 0.00946392, 0.00902908", \
            "0.0137014, 0.0129643, 0.0129562, 0.0128218, 0.0128514, 0.012767, 0.0126606" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00575633, 0.00626506, 0.00626274, 0.0062533, 0.00615961, 0.00596906, 0.00565721", \
            "0.00543564, 0.00586022, 0.00595623, 0.00597035, 0.00608267, 0.00569202, 0.00541368", \
            "0.00544295, 0.00577226, 0.00578827, 0.00587301, 0.00586221, 0.00558632, 0.00527178", \
            "0.00568757, 0.00596619, 0.00603271, 0.00601257, 0.00591982, 0.00587076, 0.00610254", \
            "0.00645171, 0.00657997, 0.0067162, 0.00673896, 0.00667795, 0.00630186, 0.00669261", \
            "0.00823766, 0.00803783, 0.00804578, 0.00801944, 0.00816487, 0.00812932, 0.00753216", \
            "0.0121108, 0.0114446, 0.0113286, 0.0113834, 0.0114201, 0.0114367, 0.0113523" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00881769, 0.00918796, 0.00921652, 0.0091738, 0.00907751, 0.00891872, 0.00895025", \
            "0.00860545, 0.008941, 0.00897295, 0.00900126, 0.00896788, 0.00868605, 0.00861284", \
            "0.00858076, 0.00882151, 0.00886512, 0.00892299, 0.00887368, 0.00861207, 0.00864348", \
            "0.00871786, 0.00882647, 0.00886196, 0.0087947, 0.00886354, 0.00864086, 0.00845942", \
            "0.00905224, 0.00906392, 0.00908926, 0.00908714, 0.00902752, 0.00896024, 0.00866677", \
            "0.0104047, 0.0101647, 0.0101882, 0.0101668, 0.0102286, 0.0101189, 0.00967446", \
            "0.0137112, 0.0131324, 0.0131552, 0.0129697, 0.0130765, 0.0129745, 0.0129" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00595885, 0.00643464, 0.00646589, 0.00641269, 0.00633383, 0.0061634, 0.00583688", \
            "0.00567362, 0.00607646, 0.00618974, 0.0061715, 0.00615689, 0.0058978, 0.00555692", \
            "0.00567036, 0.00598704, 0.00601947, 0.00614449, 0.0060177, 0.00602016, 0.00552747", \
            "0.00588225, 0.00612901, 0.00620513, 0.00617033, 0.00612067, 0.00634225, 0.00581025", \
            "0.00659251, 0.00663956, 0.00669435, 0.00684242, 0.00682161, 0.0065398, 0.00663202", \
            "0.00831368, 0.00812844, 0.00821314, 0.00817317, 0.00827361, 0.00832525, 0.00761328", \
            "0.0119706, 0.0113266, 0.0113184, 0.0112501, 0.0112965, 0.0112915, 0.0113255" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101013, 0.0104626, 0.0104785, 0.0104451, 0.010351, 0.0101423, 0.0101054", \
            "0.00988273, 0.010246, 0.0102574, 0.0104044, 0.0101659, 0.00995247, 0.00989946", \
            "0.00984435, 0.0101107, 0.0101723, 0.0103441, 0.010156, 0.00986331, 0.00991123", \
            "0.00985458, 0.0100764, 0.01012, 0.0100539, 0.0101175, 0.00982449, 0.00982936", \
            "0.0101636, 0.0101764, 0.0102286, 0.0102719, 0.0101123, 0.0100804, 0.0097623", \
            "0.0111887, 0.0111251, 0.0110688, 0.0110212, 0.0111045, 0.0110216, 0.0106215", \
            "0.0143761, 0.0138783, 0.0138599, 0.0137723, 0.0139155, 0.0137962, 0.0137479" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00609024, 0.00654196, 0.00656202, 0.00654616, 0.00646009, 0.00629812, 0.00596003", \
            "0.00588454, 0.00626902, 0.00637608, 0.00631613, 0.00627685, 0.00608971, 0.00574569", \
            "0.00589638, 0.00617968, 0.00623968, 0.00634863, 0.00628495, 0.00623869, 0.00576383", \
            "0.00612465, 0.00633281, 0.00636991, 0.00632753, 0.00628505, 0.00639933, 0.00603053", \
            "0.0067895, 0.0068871, 0.00686558, 0.00700611, 0.00697659, 0.00672042, 0.00690384", \
            "0.00850744, 0.00829451, 0.00840119, 0.00830351, 0.00834768, 0.0083958, 0.00784051", \
            "0.0121504, 0.0115679, 0.0115351, 0.0115609, 0.0113199, 0.0114776, 0.0112751" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00253572;
      rise_capacitance : 0.0025286;
      fall_capacitance : 0.00254283;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00251441;
      rise_capacitance : 0.00255653;
      fall_capacitance : 0.00247229;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00252248;
      rise_capacitance : 0.00257661;
      fall_capacitance : 0.00246835;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00027363, -0.000274251, -0.000275315, -0.000276772, -0.000277726, -0.000276892, -0.00027666" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00027363, 0.000274251, 0.000275315, 0.000276772, 0.000277726, 0.000276892, 0.00027666" \
          );
        }
      }
    }
  }
}
