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
}
