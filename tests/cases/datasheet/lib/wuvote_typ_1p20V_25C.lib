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
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.14, 1");
    index_2 ("0.02, 0.14, 1");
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
  cell (wv_majnp_1) {
    area : 19.9584;
    cell_leakage_power : 153.5;
    leakage_power () {
      value : 80;
      when : "!A&!B&!C&!CLK";
    }
    leakage_power () {
      value : 157;
      when : "!A&!B&!C&CLK";
    }
    leakage_power () {
      value : 86;
      when : "!A&!B&C&!CLK";
    }
    leakage_power () {
      value : 171;
      when : "!A&!B&C&CLK";
    }
    leakage_power () {
      value : 92;
      when : "!A&B&!C&!CLK";
    }
    leakage_power () {
      value : 185;
      when : "!A&B&!C&CLK";
    }
    leakage_power () {
      value : 98;
      when : "!A&B&C&!CLK";
    }
    leakage_power () {
      value : 199;
      when : "!A&B&C&CLK";
    }
    leakage_power () {
      value : 104;
      when : "A&!B&!C&!CLK";
    }
    leakage_power () {
      value : 213;
      when : "A&!B&!C&CLK";
    }
    leakage_power () {
      value : 110;
      when : "A&!B&C&!CLK";
    }
    leakage_power () {
      value : 227;
      when : "A&!B&C&CLK";
    }
    leakage_power () {
      value : 116;
      when : "A&B&!C&!CLK";
    }
    leakage_power () {
      value : 241;
      when : "A&B&!C&CLK";
    }
    leakage_power () {
      value : 122;
      when : "A&B&C&!CLK";
    }
    leakage_power () {
      value : 255;
      when : "A&B&C&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.0302, -0.0374, -0.089", \
            "-0.0242, -0.0314, -0.083", \
            "0.0188, 0.0116, -0.04" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.0424, -0.0544, -0.1404", \
            "-0.0448, -0.0568, -0.1428", \
            "-0.062, -0.074, -0.16" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.0342, -0.0414, -0.093", \
            "-0.0282, -0.0354, -0.087", \
            "0.0148, 0.0076, -0.044" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.0444, -0.0564, -0.1424", \
            "-0.0468, -0.0588, -0.1448", \
            "-0.064, -0.076, -0.162" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.0382, -0.0454, -0.097", \
            "-0.0322, -0.0394, -0.091", \
            "0.0108, 0.0036, -0.048" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.0464, -0.0584, -0.1444", \
            "-0.0488, -0.0608, -0.1468", \
            "-0.066, -0.078, -0.164" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0056;
      clock : true;
    }
    pin (Y) {
      direction : output;
      function : "CLK&(A&B | B&C | C&A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.062, 0.07, 0.098, 0.178, 0.458", \
            "0.074, 0.082, 0.11, 0.19, 0.47", \
            "0.11, 0.118, 0.146, 0.226, 0.506", \
            "0.206, 0.214, 0.242, 0.322, 0.602", \
            "0.454, 0.462, 0.49, 0.57, 0.85" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03, 0.046, 0.102, 0.262, 0.822", \
            "0.033, 0.049, 0.105, 0.265, 0.825", \
            "0.042, 0.058, 0.114, 0.274, 0.834", \
            "0.066, 0.082, 0.138, 0.298, 0.858", \
            "0.128, 0.144, 0.2, 0.36, 0.92" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.064, 0.072, 0.1, 0.18, 0.46", \
            "0.076, 0.084, 0.112, 0.192, 0.472", \
            "0.112, 0.12, 0.148, 0.228, 0.508", \
            "0.208, 0.216, 0.244, 0.324, 0.604", \
            "0.456, 0.464, 0.492, 0.572, 0.852" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03, 0.046, 0.102, 0.262, 0.822", \
            "0.033, 0.049, 0.105, 0.265, 0.825", \
            "0.042, 0.058, 0.114, 0.274, 0.834", \
            "0.066, 0.082, 0.138, 0.298, 0.858", \
            "0.128, 0.144, 0.2, 0.36, 0.92" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.066, 0.074, 0.102, 0.182, 0.462", \
            "0.078, 0.086, 0.114, 0.194, 0.474", \
            "0.114, 0.122, 0.15, 0.23, 0.51", \
            "0.21, 0.218, 0.246, 0.326, 0.606", \
            "0.458, 0.466, 0.494, 0.574, 0.854" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03, 0.046, 0.102, 0.262, 0.822", \
            "0.033, 0.049, 0.105, 0.265, 0.825", \
            "0.042, 0.058, 0.114, 0.274, 0.834", \
            "0.066, 0.082, 0.138, 0.298, 0.858", \
            "0.128, 0.144, 0.2, 0.36, 0.92" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.04, 0.048, 0.076, 0.156, 0.436", \
            "0.049, 0.057, 0.085, 0.165, 0.445", \
            "0.076, 0.084, 0.112, 0.192, 0.472", \
            "0.148, 0.156, 0.184, 0.264, 0.544", \
            "0.334, 0.342, 0.37, 0.45, 0.73" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.027, 0.033, 0.054, 0.114, 0.324", \
            "0.033, 0.039, 0.06, 0.12, 0.33", \
            "0.051, 0.057, 0.078, 0.138, 0.348", \
            "0.099, 0.105, 0.126, 0.186, 0.396", \
            "0.223, 0.229, 0.25, 0.31, 0.52" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03, 0.046, 0.102, 0.262, 0.822", \
            "0.033, 0.049, 0.105, 0.265, 0.825", \
            "0.042, 0.058, 0.114, 0.274, 0.834", \
            "0.066, 0.082, 0.138, 0.298, 0.858", \
            "0.128, 0.144, 0.2, 0.36, 0.92" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.023, 0.035, 0.077, 0.197, 0.617", \
            "0.026, 0.038, 0.08, 0.2, 0.62", \
            "0.035, 0.047, 0.089, 0.209, 0.629", \
            "0.059, 0.071, 0.113, 0.233, 0.653", \
            "0.121, 0.133, 0.175, 0.295, 0.715" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.004518, 0.004514, 0.0045, 0.00446, 0.00432", \
            "0.004548, 0.004544, 0.00453, 0.00449, 0.00435", \
            "0.004638, 0.004634, 0.00462, 0.00458, 0.00444", \
            "0.004878, 0.004874, 0.00486, 0.00482, 0.00468", \
            "0.005498, 0.005494, 0.00548, 0.00544, 0.0053" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00159, -0.00159, -0.00159, -0.00159, -0.00159", \
            "-0.001575, -0.001575, -0.001575, -0.001575, -0.001575", \
            "-0.00153, -0.00153, -0.00153, -0.00153, -0.00153", \
            "-0.00141, -0.00141, -0.00141, -0.00141, -0.00141", \
            "-0.0011, -0.0011, -0.0011, -0.0011, -0.0011" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.004318, 0.004314, 0.0043, 0.00426, 0.00412", \
            "0.004348, 0.004344, 0.00433, 0.00429, 0.00415", \
            "0.004438, 0.004434, 0.00442, 0.00438, 0.00424", \
            "0.004678, 0.004674, 0.00466, 0.00462, 0.00448", \
            "0.005298, 0.005294, 0.00528, 0.00524, 0.0051" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00169, -0.00169, -0.00169, -0.00169, -0.00169", \
            "-0.001675, -0.001675, -0.001675, -0.001675, -0.001675", \
            "-0.00163, -0.00163, -0.00163, -0.00163, -0.00163", \
            "-0.00151, -0.00151, -0.00151, -0.00151, -0.00151", \
            "-0.0012, -0.0012, -0.0012, -0.0012, -0.0012" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.004118, 0.004114, 0.0041, 0.00406, 0.00392", \
            "0.004148, 0.004144, 0.00413, 0.00409, 0.00395", \
            "0.004238, 0.004234, 0.00422, 0.00418, 0.00404", \
            "0.004478, 0.004474, 0.00446, 0.00442, 0.00428", \
            "0.005098, 0.005094, 0.00508, 0.00504, 0.0049" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00179, -0.00179, -0.00179, -0.00179, -0.00179", \
            "-0.001775, -0.001775, -0.001775, -0.001775, -0.001775", \
            "-0.00173, -0.00173, -0.00173, -0.00173, -0.00173", \
            "-0.00161, -0.00161, -0.00161, -0.00161, -0.00161", \
            "-0.0013, -0.0013, -0.0013, -0.0013, -0.0013" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ( \
            "0.010018, 0.010014, 0.01, 0.00996, 0.00982", \
            "0.010048, 0.010044, 0.01003, 0.00999, 0.00985", \
            "0.010138, 0.010134, 0.01012, 0.01008, 0.00994", \
            "0.010378, 0.010374, 0.01036, 0.01032, 0.01018", \
            "0.010998, 0.010994, 0.01098, 0.01094, 0.0108" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.011019, 0.011017, 0.01101, 0.01099, 0.01092", \
            "0.011049, 0.011047, 0.01104, 0.01102, 0.01095", \
            "0.011139, 0.011137, 0.01113, 0.01111, 0.01104", \
            "0.011379, 0.011377, 0.01137, 0.01135, 0.01128", \
            "0.011999, 0.011997, 0.01199, 0.01197, 0.0119" \
          );
        }
      }
    }
  }
}
