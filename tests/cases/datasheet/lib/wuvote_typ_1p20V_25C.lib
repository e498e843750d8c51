library (wuvote_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.14, 0.38, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.14, 0.38, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (wv_maj3i_1) {
    area : 12.7008;
    cell_leakage_power : 129.25;
    leakage_power () {
      value : 85;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 92;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 116;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 161;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 95;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 184;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 170;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 131;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B | B&C | C&A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0465, 0.0555, 0.087, 0.177, 0.492", \
            "0.0585, 0.0675, 0.099, 0.189, 0.504", \
            "0.0945, 0.1035, 0.135, 0.225, 0.54", \
            "0.1905, 0.1995, 0.231, 0.321, 0.636", \
            "0.4385, 0.4475, 0.479, 0.569, 0.884" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0342, 0.0406, 0.063, 0.127, 0.351", \
            "0.0447, 0.0511, 0.0735, 0.1375, 0.3615", \
            "0.0762, 0.0826, 0.105, 0.169, 0.393", \
            "0.1602, 0.1666, 0.189, 0.253, 0.477", \
            "0.3772, 0.3836, 0.406, 0.47, 0.694" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0445, 0.0535, 0.085, 0.175, 0.49", \
            "0.0565, 0.0655, 0.097, 0.187, 0.502", \
            "0.0925, 0.1015, 0.133, 0.223, 0.538", \
            "0.1885, 0.1975, 0.229, 0.319, 0.634", \
            "0.4365, 0.4455, 0.477, 0.567, 0.882" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0322, 0.0386, 0.061, 0.125, 0.349", \
            "0.0427, 0.0491, 0.0715, 0.1355, 0.3595", \
            "0.0742, 0.0806, 0.103, 0.167, 0.391", \
            "0.1582, 0.1646, 0.187, 0.251, 0.475", \
            "0.3752, 0.3816, 0.404, 0.468, 0.692" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0425, 0.0515, 0.083, 0.173, 0.488", \
            "0.0545, 0.0635, 0.095, 0.185, 0.5", \
            "0.0905, 0.0995, 0.131, 0.221, 0.536", \
            "0.1865, 0.1955, 0.227, 0.317, 0.632", \
            "0.4345, 0.4435, 0.475, 0.565, 0.88" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0302, 0.0366, 0.059, 0.123, 0.347", \
            "0.0407, 0.0471, 0.0695, 0.1335, 0.3575", \
            "0.0722, 0.0786, 0.101, 0.165, 0.389", \
            "0.1562, 0.1626, 0.185, 0.249, 0.473", \
            "0.3732, 0.3796, 0.402, 0.466, 0.69" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.004018, 0.004014, 0.004, 0.00396, 0.00382", \
            "0.004048, 0.004044, 0.00403, 0.00399, 0.00385", \
            "0.004138, 0.004134, 0.00412, 0.00408, 0.00394", \
            "0.004378, 0.004374, 0.00436, 0.00432, 0.00418", \
            "0.004998, 0.004994, 0.00498, 0.00494, 0.0048" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.004519, 0.004517, 0.00451, 0.00449, 0.00442", \
            "0.004549, 0.004547, 0.00454, 0.00452, 0.00445", \
            "0.004639, 0.004637, 0.00463, 0.00461, 0.00454", \
            "0.004879, 0.004877, 0.00487, 0.00485, 0.00478", \
            "0.005499, 0.005497, 0.00549, 0.00547, 0.0054" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.003518, 0.003514, 0.0035, 0.00346, 0.00332", \
            "0.003548, 0.003544, 0.00353, 0.00349, 0.00335", \
            "0.003638, 0.003634, 0.00362, 0.00358, 0.00344", \
            "0.003878, 0.003874, 0.00386, 0.00382, 0.00368", \
            "0.004498, 0.004494, 0.00448, 0.00444, 0.0043" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.004019, 0.004017, 0.00401, 0.00399, 0.00392", \
            "0.004049, 0.004047, 0.00404, 0.00402, 0.00395", \
            "0.004139, 0.004137, 0.00413, 0.00411, 0.00404", \
            "0.004379, 0.004377, 0.00437, 0.00435, 0.00428", \
            "0.004999, 0.004997, 0.00499, 0.00497, 0.0049" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.003018, 0.003014, 0.003, 0.00296, 0.00282", \
            "0.003048, 0.003044, 0.00303, 0.00299, 0.00285", \
            "0.003138, 0.003134, 0.00312, 0.00308, 0.00294", \
            "0.003378, 0.003374, 0.00336, 0.00332, 0.00318", \
            "0.003998, 0.003994, 0.00398, 0.00394, 0.0038" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.003519, 0.003517, 0.00351, 0.00349, 0.00342", \
            "0.003549, 0.003547, 0.00354, 0.00352, 0.00345", \
            "0.003639, 0.003637, 0.00363, 0.00361, 0.00354", \
            "0.003879, 0.003877, 0.00387, 0.00385, 0.00378", \
            "0.004499, 0.004497, 0.00449, 0.00447, 0.0044" \
          );
        }
      }
    }
  }
}
