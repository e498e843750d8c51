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
  cell (wv_filtw1_1) {
    area : 27.216;
    cell_leakage_power : 670;
    leakage_power () {
      value : 700;
      when : "!A";
    }
    leakage_power () {
      value : 640;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0078;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.4035, 0.4125, 0.444, 0.534, 0.849", \
            "0.417, 0.426, 0.4575, 0.5475, 0.8625", \
            "0.4575, 0.4665, 0.498, 0.588, 0.903", \
            "0.5655, 0.5745, 0.606, 0.696, 1.011", \
            "0.8445, 0.8535, 0.885, 0.975, 1.29" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.3735, 0.3825, 0.414, 0.504, 0.819", \
            "0.387, 0.396, 0.4275, 0.5175, 0.8325", \
            "0.4275, 0.4365, 0.468, 0.558, 0.873", \
            "0.5355, 0.5445, 0.576, 0.666, 0.981", \
            "0.8145, 0.8235, 0.855, 0.945, 1.26" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.007345, 0.007343, 0.007333, 0.007307, 0.007213", \
            "0.007365, 0.007363, 0.007353, 0.007327, 0.007233", \
            "0.007425, 0.007423, 0.007413, 0.007387, 0.007293", \
            "0.007585, 0.007583, 0.007573, 0.007547, 0.007453", \
            "0.007999, 0.007996, 0.007987, 0.00796, 0.007867" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.008012, 0.008009, 0.008, 0.007973, 0.00788", \
            "0.008032, 0.008029, 0.00802, 0.007993, 0.0079", \
            "0.008092, 0.008089, 0.00808, 0.008053, 0.00796", \
            "0.008252, 0.008249, 0.00824, 0.008213, 0.00812", \
            "0.008665, 0.008663, 0.008653, 0.008627, 0.008533" \
          );
        }
      }
    }
  }
}
