library (wuvote_slow_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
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
    cell_leakage_power : 503.625;
    leakage_power () {
      value : 89;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 290;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 410;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 720;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 330;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 980;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1060;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 150;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0049;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B | B&C | C&A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0651, 0.0777, 0.1218, 0.2478, 0.6888", \
            "0.0819, 0.0945, 0.1386, 0.2646, 0.7056", \
            "0.1323, 0.1449, 0.189, 0.315, 0.756", \
            "0.2667, 0.2793, 0.3234, 0.4494, 0.8904", \
            "0.6139, 0.6265, 0.6706, 0.7966, 1.2376" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.04788, 0.05684, 0.0882, 0.1778, 0.4914", \
            "0.06258, 0.07154, 0.1029, 0.1925, 0.5061", \
            "0.10668, 0.11564, 0.147, 0.2366, 0.5502", \
            "0.22428, 0.23324, 0.2646, 0.3542, 0.6678", \
            "0.52808, 0.53704, 0.5684, 0.658, 0.9716" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0623, 0.0749, 0.119, 0.245, 0.686", \
            "0.0791, 0.0917, 0.1358, 0.2618, 0.7028", \
            "0.1295, 0.1421, 0.1862, 0.3122, 0.7532", \
            "0.2639, 0.2765, 0.3206, 0.4466, 0.8876", \
            "0.6111, 0.6237, 0.6678, 0.7938, 1.2348" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.04508, 0.05404, 0.0854, 0.175, 0.4886", \
            "0.05978, 0.06874, 0.1001, 0.1897, 0.5033", \
            "0.10388, 0.11284, 0.1442, 0.2338, 0.5474", \
            "0.22148, 0.23044, 0.2618, 0.3514, 0.665", \
            "0.52528, 0.53424, 0.5656, 0.6552, 0.9688" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0595, 0.0721, 0.1162, 0.2422, 0.6832", \
            "0.0763, 0.0889, 0.133, 0.259, 0.7", \
            "0.1267, 0.1393, 0.1834, 0.3094, 0.7504", \
            "0.2611, 0.2737, 0.3178, 0.4438, 0.8848", \
            "0.6083, 0.6209, 0.665, 0.791, 1.232" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.04228, 0.05124, 0.0826, 0.1722, 0.4858", \
            "0.05698, 0.06594, 0.0973, 0.1869, 0.5005", \
            "0.10108, 0.11004, 0.1414, 0.231, 0.5446", \
            "0.21868, 0.22764, 0.259, 0.3486, 0.6622", \
            "0.52248, 0.53144, 0.5628, 0.6524, 0.966" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00337512, 0.00337176, 0.00336, 0.0033264, 0.0032088", \
            "0.00340032, 0.00339696, 0.0033852, 0.0033516, 0.003234", \
            "0.00347592, 0.00347256, 0.0034608, 0.0034272, 0.0033096", \
            "0.00367752, 0.00367416, 0.0036624, 0.0036288, 0.0035112", \
            "0.00419832, 0.00419496, 0.0041832, 0.0041496, 0.004032" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00379596, 0.00379428, 0.0037884, 0.0037716, 0.0037128", \
            "0.00382116, 0.00381948, 0.0038136, 0.0037968, 0.003738", \
            "0.00389676, 0.00389508, 0.0038892, 0.0038724, 0.0038136", \
            "0.00409836, 0.00409668, 0.0040908, 0.004074, 0.0040152", \
            "0.00461916, 0.00461748, 0.0046116, 0.0045948, 0.004536" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.00295512, 0.00295176, 0.00294, 0.0029064, 0.0027888", \
            "0.00298032, 0.00297696, 0.0029652, 0.0029316, 0.002814", \
            "0.00305592, 0.00305256, 0.0030408, 0.0030072, 0.0028896", \
            "0.00325752, 0.00325416, 0.0032424, 0.0032088, 0.0030912", \
            "0.00377832, 0.00377496, 0.0037632, 0.0037296, 0.003612" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00337596, 0.00337428, 0.0033684, 0.0033516, 0.0032928", \
            "0.00340116, 0.00339948, 0.0033936, 0.0033768, 0.003318", \
            "0.00347676, 0.00347508, 0.0034692, 0.0034524, 0.0033936", \
            "0.00367836, 0.00367668, 0.0036708, 0.003654, 0.0035952", \
            "0.00419916, 0.00419748, 0.0041916, 0.0041748, 0.004116" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.00253512, 0.00253176, 0.00252, 0.0024864, 0.0023688", \
            "0.00256032, 0.00255696, 0.0025452, 0.0025116, 0.002394", \
            "0.00263592, 0.00263256, 0.0026208, 0.0025872, 0.0024696", \
            "0.00283752, 0.00283416, 0.0028224, 0.0027888, 0.0026712", \
            "0.00335832, 0.00335496, 0.0033432, 0.0033096, 0.003192" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00295596, 0.00295428, 0.0029484, 0.0029316, 0.0028728", \
            "0.00298116, 0.00297948, 0.0029736, 0.0029568, 0.002898", \
            "0.00305676, 0.00305508, 0.0030492, 0.0030324, 0.0029736", \
            "0.00325836, 0.00325668, 0.0032508, 0.003234, 0.0031752", \
            "0.00377916, 0.00377748, 0.0037716, 0.0037548, 0.003696" \
          );
        }
      }
    }
  }
  cell (wv_majnp_1) {
    area : 19.9584;
    cell_leakage_power : 490;
    leakage_power () {
      value : 90;
      when : "!A&!B&!C&!CLK";
    }
    leakage_power () {
      value : 1100;
      when : "!A&!B&!C&CLK";
    }
    leakage_power () {
      value : 130;
      when : "!A&!B&C&!CLK";
    }
    leakage_power () {
      value : 1000;
      when : "!A&!B&C&CLK";
    }
    leakage_power () {
      value : 170;
      when : "!A&B&!C&!CLK";
    }
    leakage_power () {
      value : 900;
      when : "!A&B&!C&CLK";
    }
    leakage_power () {
      value : 210;
      when : "!A&B&C&!CLK";
    }
    leakage_power () {
      value : 800;
      when : "!A&B&C&CLK";
    }
    leakage_power () {
      value : 250;
      when : "A&!B&!C&!CLK";
    }
    leakage_power () {
      value : 700;
      when : "A&!B&!C&CLK";
    }
    leakage_power () {
      value : 290;
      when : "A&!B&C&!CLK";
    }
    leakage_power () {
      value : 600;
      when : "A&!B&C&CLK";
    }
    leakage_power () {
      value : 330;
      when : "A&B&!C&!CLK";
    }
    leakage_power () {
      value : 500;
      when : "A&B&!C&CLK";
    }
    leakage_power () {
      value : 370;
      when : "A&B&C&!CLK";
    }
    leakage_power () {
      value : 400;
      when : "A&B&C&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.03228, -0.04236, -0.1146", \
            "-0.02388, -0.03396, -0.1062", \
            "0.03632, 0.02624, -0.046" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05936, -0.07616, -0.19656", \
            "-0.06272, -0.07952, -0.19992", \
            "-0.0868, -0.1036, -0.224" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.03628, -0.04636, -0.1186", \
            "-0.02788, -0.03796, -0.1102", \
            "0.03232, 0.02224, -0.05" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.06136, -0.07816, -0.19856", \
            "-0.06472, -0.08152, -0.20192", \
            "-0.0888, -0.1056, -0.226" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.04028, -0.05036, -0.1226", \
            "-0.03188, -0.04196, -0.1142", \
            "0.02832, 0.01824, -0.054" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.06336, -0.08016, -0.20056", \
            "-0.06672, -0.08352, -0.20392", \
            "-0.0908, -0.1076, -0.228" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0053;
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
            "0.0868, 0.098, 0.1372, 0.2492, 0.6412", \
            "0.1036, 0.1148, 0.154, 0.266, 0.658", \
            "0.154, 0.1652, 0.2044, 0.3164, 0.7084", \
            "0.2884, 0.2996, 0.3388, 0.4508, 0.8428", \
            "0.6356, 0.6468, 0.686, 0.798, 1.19" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.042, 0.0644, 0.1428, 0.3668, 1.1508", \
            "0.0462, 0.0686, 0.147, 0.371, 1.155", \
            "0.0588, 0.0812, 0.1596, 0.3836, 1.1676", \
            "0.0924, 0.1148, 0.1932, 0.4172, 1.2012", \
            "0.1792, 0.2016, 0.28, 0.504, 1.288" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0888, 0.1, 0.1392, 0.2512, 0.6432", \
            "0.1056, 0.1168, 0.156, 0.268, 0.66", \
            "0.156, 0.1672, 0.2064, 0.3184, 0.7104", \
            "0.2904, 0.3016, 0.3408, 0.4528, 0.8448", \
            "0.6376, 0.6488, 0.688, 0.8, 1.192" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.042, 0.0644, 0.1428, 0.3668, 1.1508", \
            "0.0462, 0.0686, 0.147, 0.371, 1.155", \
            "0.0588, 0.0812, 0.1596, 0.3836, 1.1676", \
            "0.0924, 0.1148, 0.1932, 0.4172, 1.2012", \
            "0.1792, 0.2016, 0.28, 0.504, 1.288" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0908, 0.102, 0.1412, 0.2532, 0.6452", \
            "0.1076, 0.1188, 0.158, 0.27, 0.662", \
            "0.158, 0.1692, 0.2084, 0.3204, 0.7124", \
            "0.2924, 0.3036, 0.3428, 0.4548, 0.8468", \
            "0.6396, 0.6508, 0.69, 0.802, 1.194" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.042, 0.0644, 0.1428, 0.3668, 1.1508", \
            "0.0462, 0.0686, 0.147, 0.371, 1.155", \
            "0.0588, 0.0812, 0.1596, 0.3836, 1.1676", \
            "0.0924, 0.1148, 0.1932, 0.4172, 1.2012", \
            "0.1792, 0.2016, 0.28, 0.504, 1.288" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.056, 0.0672, 0.1064, 0.2184, 0.6104", \
            "0.0686, 0.0798, 0.119, 0.231, 0.623", \
            "0.1064, 0.1176, 0.1568, 0.2688, 0.6608", \
            "0.2072, 0.2184, 0.2576, 0.3696, 0.7616", \
            "0.4676, 0.4788, 0.518, 0.63, 1.022" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0378, 0.0462, 0.0756, 0.1596, 0.4536", \
            "0.0462, 0.0546, 0.084, 0.168, 0.462", \
            "0.0714, 0.0798, 0.1092, 0.1932, 0.4872", \
            "0.1386, 0.147, 0.1764, 0.2604, 0.5544", \
            "0.3122, 0.3206, 0.35, 0.434, 0.728" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.042, 0.0644, 0.1428, 0.3668, 1.1508", \
            "0.0462, 0.0686, 0.147, 0.371, 1.155", \
            "0.0588, 0.0812, 0.1596, 0.3836, 1.1676", \
            "0.0924, 0.1148, 0.1932, 0.4172, 1.2012", \
            "0.1792, 0.2016, 0.28, 0.504, 1.288" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0322, 0.049, 0.1078, 0.2758, 0.8638", \
            "0.0364, 0.0532, 0.112, 0.28, 0.868", \
            "0.049, 0.0658, 0.1246, 0.2926, 0.8806", \
            "0.0826, 0.0994, 0.1582, 0.3262, 0.9142", \
            "0.1694, 0.1862, 0.245, 0.413, 1.001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.003614, 0.003611, 0.0036, 0.003568, 0.003456", \
            "0.003638, 0.003635, 0.003624, 0.003592, 0.00348", \
            "0.00371, 0.003707, 0.003696, 0.003664, 0.003552", \
            "0.003902, 0.003899, 0.003888, 0.003856, 0.003744", \
            "0.004398, 0.004395, 0.004384, 0.004352, 0.00424" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.001272, -0.001272, -0.001272, -0.001272, -0.001272", \
            "-0.00126, -0.00126, -0.00126, -0.00126, -0.00126", \
            "-0.001224, -0.001224, -0.001224, -0.001224, -0.001224", \
            "-0.001128, -0.001128, -0.001128, -0.001128, -0.001128", \
            "-0.00088, -0.00088, -0.00088, -0.00088, -0.00088" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.003454, 0.003451, 0.00344, 0.003408, 0.003296", \
            "0.003478, 0.003475, 0.003464, 0.003432, 0.00332", \
            "0.00355, 0.003547, 0.003536, 0.003504, 0.003392", \
            "0.003742, 0.003739, 0.003728, 0.003696, 0.003584", \
            "0.004238, 0.004235, 0.004224, 0.004192, 0.00408" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.001352, -0.001352, -0.001352, -0.001352, -0.001352", \
            "-0.00134, -0.00134, -0.00134, -0.00134, -0.00134", \
            "-0.001304, -0.001304, -0.001304, -0.001304, -0.001304", \
            "-0.001208, -0.001208, -0.001208, -0.001208, -0.001208", \
            "-0.00096, -0.00096, -0.00096, -0.00096, -0.00096" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.003294, 0.003291, 0.00328, 0.003248, 0.003136", \
            "0.003318, 0.003315, 0.003304, 0.003272, 0.00316", \
            "0.00339, 0.003387, 0.003376, 0.003344, 0.003232", \
            "0.003582, 0.003579, 0.003568, 0.003536, 0.003424", \
            "0.004078, 0.004075, 0.004064, 0.004032, 0.00392" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.001432, -0.001432, -0.001432, -0.001432, -0.001432", \
            "-0.00142, -0.00142, -0.00142, -0.00142, -0.00142", \
            "-0.001384, -0.001384, -0.001384, -0.001384, -0.001384", \
            "-0.001288, -0.001288, -0.001288, -0.001288, -0.001288", \
            "-0.00104, -0.00104, -0.00104, -0.00104, -0.00104" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ( \
            "0.008014, 0.008011, 0.008, 0.007968, 0.007856", \
            "0.008038, 0.008035, 0.008024, 0.007992, 0.00788", \
            "0.00811, 0.008107, 0.008096, 0.008064, 0.007952", \
            "0.008302, 0.008299, 0.008288, 0.008256, 0.008144", \
            "0.008798, 0.008795, 0.008784, 0.008752, 0.00864" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.008815, 0.008814, 0.008808, 0.008792, 0.008736", \
            "0.008839, 0.008838, 0.008832, 0.008816, 0.00876", \
            "0.008911, 0.00891, 0.008904, 0.008888, 0.008832", \
            "0.009103, 0.009102, 0.009096, 0.00908, 0.009024", \
            "0.009599, 0.009598, 0.009592, 0.009576, 0.00952" \
          );
        }
      }
    }
  }
}
