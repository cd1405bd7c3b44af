/* a garbled CLK min_pulse_width of the flip-flop */
library (qload_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (adtally_dfrtn_1) {
    area : 25.4;
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.09894.53, 0.60168" \
          );
        }
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.23043, 0.570742" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.2575, 0.671289" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.18;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.172458, 0.299394", \
            "0.204823, 0.331746" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.140566, 0.238378", \
            "0.171799, 0.269608" \
          );
        }
      }
    }
  }
  cell (adtally_tbit_1) {
    area : 25.4;
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.0950781, 0.60168" \
          );
        }
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.23043, 0.570742" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.234297, 0.671289" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.18;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.195536, 0.299394", \
            "0.204823, 0.331746" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.163481, 0.238378", \
            "0.171799, 0.269608" \
          );
        }
      }
    }
  }
}
