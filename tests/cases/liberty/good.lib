/* a small library written for the reader's tests */
library (small) {
  delay_model : table_lookup;   // unquoted value
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.3");
  }
  wire_load ("Zero") {
    fanout_length (1, 0.01);
    fanout_length (5, 0.05);
  }
  cell (inv_small) {
    area : 3.6288;
    pin (A) {
      direction : input;
      rise_capacitance_range (0.0019, 0.0021);
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("0.02, 0.5", \
                  "0.04, 0.6", \
                  "0.3, 1.2e+00");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "1, 2", \
            "3, 4", \
            "5, 6" \
          );
        }
      }
    }
    statetable ("A", "Q") {
      table : "L : - : H ,\
               H : - : L ";
    }
  }
}
