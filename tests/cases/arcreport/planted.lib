/* Test input of the arc report: clean.lib with a planted arc. The Q pin of fr_c2_1 has a
   third timing group whose related_pin is RESET_B, a pin that fr_c2_1 does not have (the
   arc belongs to a C-element with reset). OpenSTA warns that port RESET_B is not found and
   builds no arc set for the group, so the report must list fr_c2_1 RESET_B->Q and no other
   arc. */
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
      timing () {
        related_pin : "RESET_B";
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
}
