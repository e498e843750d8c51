library (kit_cases) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.342");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.342");
    index_2 ("0.001, 0.005, 0.02");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 200;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0026;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.02, 0.0202, 0.0204", \
            "0.04, 0.0402, 0.0404", \
            "0.06, 0.0602, 0.0604" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.03, 0.0303, 0.0306", \
            "0.06, 0.0603, 0.0606", \
            "0.09, 0.0903, 0.0906" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.04, 0.0404, 0.0408", \
            "0.08, 0.0804, 0.0808", \
            "0.12, 0.1204, 0.1208" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.05, 0.0505, 0.051", \
            "0.1, 0.1005, 0.101", \
            "0.15, 0.1505, 0.151" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
            "0.002, 0.00202, 0.00204", \
            "0.004, 0.00402, 0.00404", \
            "0.006, 0.00602, 0.00604" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.003, 0.00303, 0.00306", \
            "0.006, 0.00603, 0.00606", \
            "0.009, 0.00903, 0.00906" \
          );
        }
      }
    }
  }
}
