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
  cell (wv_filtw1_1) {
    area : 27.216;
    cell_leakage_power : 67.5;
    leakage_power () {
      value : 60;
      when : "!A";
    }
    leakage_power () {
      value : 75;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0081;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.269, 0.275, 0.296, 0.356, 0.566", \
            "0.278, 0.284, 0.305, 0.365, 0.575", \
            "0.305, 0.311, 0.332, 0.392, 0.602", \
            "0.377, 0.383, 0.404, 0.464, 0.674", \
            "0.563, 0.569, 0.59, 0.65, 0.86" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.249, 0.255, 0.276, 0.336, 0.546", \
            "0.258, 0.264, 0.285, 0.345, 0.555", \
            "0.285, 0.291, 0.312, 0.372, 0.582", \
            "0.357, 0.363, 0.384, 0.444, 0.654", \
            "0.543, 0.549, 0.57, 0.63, 0.84" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.011018, 0.011014, 0.011, 0.01096, 0.01082", \
            "0.011048, 0.011044, 0.01103, 0.01099, 0.01085", \
            "0.011138, 0.011134, 0.01112, 0.01108, 0.01094", \
            "0.011378, 0.011374, 0.01136, 0.01132, 0.01118", \
            "0.011998, 0.011994, 0.01198, 0.01194, 0.0118" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.012018, 0.012014, 0.012, 0.01196, 0.01182", \
            "0.012048, 0.012044, 0.01203, 0.01199, 0.01185", \
            "0.012138, 0.012134, 0.01212, 0.01208, 0.01194", \
            "0.012378, 0.012374, 0.01236, 0.01232, 0.01218", \
            "0.012998, 0.012994, 0.01298, 0.01294, 0.0128" \
          );
        }
      }
    }
  }
}
