library (wuvote_verilog_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.14, 0.38");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (wv_test_nand2) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114", \
            "0.120, 0.121, 0.122, 0.123, 0.124", \
            "0.130, 0.131, 0.132, 0.133, 0.134" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304", \
            "0.310, 0.311, 0.312, 0.313, 0.314", \
            "0.320, 0.321, 0.322, 0.323, 0.324", \
            "0.330, 0.331, 0.332, 0.333, 0.334" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404", \
            "0.410, 0.411, 0.412, 0.413, 0.414", \
            "0.420, 0.421, 0.422, 0.423, 0.424", \
            "0.430, 0.431, 0.432, 0.433, 0.434" \
          );
        }
      }
    }
  }
  cell (wv_test_nofunction) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114", \
            "0.120, 0.121, 0.122, 0.123, 0.124", \
            "0.130, 0.131, 0.132, 0.133, 0.134" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234" \
          );
        }
      }
    }
  }
  cell (wv_test_notiming) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (wv_test_stranger) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114", \
            "0.120, 0.121, 0.122, 0.123, 0.124", \
            "0.130, 0.131, 0.132, 0.133, 0.134" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304", \
            "0.310, 0.311, 0.312, 0.313, 0.314", \
            "0.320, 0.321, 0.322, 0.323, 0.324", \
            "0.330, 0.331, 0.332, 0.333, 0.334" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404", \
            "0.410, 0.411, 0.412, 0.413, 0.414", \
            "0.420, 0.421, 0.422, 0.423, 0.424", \
            "0.430, 0.431, 0.432, 0.433, 0.434" \
          );
        }
      }
    }
  }
}
