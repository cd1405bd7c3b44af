library (constraints) {
  time_unit : "1ns";
  cell (flop) {
    area : 30.6;
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.16091, 0.273648", \
            "0.232168, 0.337812" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ("0.0989453, 0.60168");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1, 0.2", \
            "0.15, 0.25" \
          );
        }
      }
    }
  }
}
