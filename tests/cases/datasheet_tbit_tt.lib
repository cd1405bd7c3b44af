/* Datasheet test case: the toggle bit of lib/adtally_tt_1p20V_25C.lib, written by python -m adtally.characterize, with the other cells left out */
library (adtally_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (adtally_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : adtally_tt_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template (mpw_template) {
    variable_1 : related_pin_transition;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
  }
  cell (adtally_tbit_1) {
    area : 32.256;
    cell_footprint : "tbit";
    cell_leakage_power : 280.02;
    leakage_power () {
      value : 209.109;
      when : "!CLK&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 254.407;
      when : "CLK&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 297.707;
      when : "!CLK&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 306.05;
      when : "!CLK&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 255.079;
      when : "CLK&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 357.771;
      when : "CLK&RESET_B&Q&!Q_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00450471;
      rise_capacitance : 0.00445059;
      fall_capacitance : 0.00455883;
      max_transition : 1.263;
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
            "0.23043, 0.578477" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00103608, 0.000933653, 0.00107478, 0.00235842" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00718982, 0.00710483, 0.0072563, 0.00857084" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00368658;
      rise_capacitance : 0.00368429;
      fall_capacitance : 0.00368887;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.175457, 0.277285", \
            "0.255645, 0.349551" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 0.3294");
          values ( \
            "-0.0354727, -0.111844", \
            "0.15, 0.0560937" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.234297, 0.65582" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00574822, 0.00567421, 0.00568721, 0.00660785" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00886361, 0.00879646, 0.00889532, 0.0102566" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.18;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.110244, 0.218235, 0.407299, 0.930378", \
            "0.14149, 0.249133, 0.438523, 0.961803", \
            "0.217753, 0.325551, 0.515093, 1.03887", \
            "0.370228, 0.485153, 0.673268, 1.19651" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0495165, 0.198581, 0.472176, 1.22514", \
            "0.0497001, 0.198599, 0.472173, 1.22514", \
            "0.0552176, 0.199315, 0.472206, 1.22515", \
            "0.0829147, 0.206684, 0.474308, 1.22604" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.14653, 0.201186, 0.292955, 0.544682", \
            "0.179169, 0.233912, 0.325802, 0.578354", \
            "0.257858, 0.312838, 0.404785, 0.658009", \
            "0.416348, 0.47264, 0.56472, 0.818095" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0267898, 0.0912508, 0.215195, 0.559016", \
            "0.0269182, 0.0915347, 0.215474, 0.559239", \
            "0.0275937, 0.0918616, 0.215673, 0.559371", \
            "0.0313491, 0.0933548, 0.216285, 0.559688" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.239692, 0.29303, 0.417683, 0.855733", \
            "0.285383, 0.338703, 0.464723, 0.903005", \
            "0.443161, 0.496383, 0.623721, 1.06288", \
            "1.10056, 1.15349, 1.2909, 1.73496" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0279386, 0.0897589, 0.25463, 0.640643", \
            "0.0280167, 0.0897312, 0.254645, 0.640636", \
            "0.0279335, 0.089785, 0.254644, 0.640642", \
            "0.0274372, 0.0897253, 0.254655, 0.640636" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00995155, 0.0101441, 0.00977988, 0.0085668", \
            "0.00985483, 0.0101338, 0.0101737, 0.0093708", \
            "0.00982426, 0.0100256, 0.0104495, 0.0108468", \
            "0.0110232, 0.0110924, 0.0114829, 0.0127128" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0138697, 0.014231, 0.0144491, 0.0150782", \
            "0.0137502, 0.0140539, 0.0142596, 0.0148916", \
            "0.0137414, 0.0140498, 0.0142318, 0.0147829", \
            "0.0148564, 0.0151314, 0.0153192, 0.0158459" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0562273, 0.0563393, 0.0413272, 0.0678242", \
            "0.0592306, 0.0592872, 0.0429192, 0.0694531", \
            "0.073997, 0.0739982, 0.0502242, 0.0768966", \
            "0.139679, 0.139624, 0.0835465, 0.110804" \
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.195536, 0.322744, 0.553476, 1.19336", \
            "0.228275, 0.355486, 0.586252, 1.22625", \
            "0.307008, 0.434141, 0.664876, 1.30507", \
            "0.467008, 0.594218, 0.824738, 1.46499" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0391106, 0.216791, 0.547716, 1.46887", \
            "0.0392041, 0.216779, 0.547714, 1.46887", \
            "0.0392898, 0.216814, 0.547745, 1.46889", \
            "0.039605, 0.216707, 0.547442, 1.4688" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.163481, 0.258529, 0.424767, 0.885012", \
            "0.194735, 0.289666, 0.455895, 0.916187", \
            "0.272068, 0.366941, 0.533087, 0.99341", \
            "0.430959, 0.526461, 0.69255, 1.15281" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0374316, 0.154311, 0.37892, 1.00586", \
            "0.0374892, 0.154334, 0.378917, 1.00586", \
            "0.037639, 0.154358, 0.378924, 1.00586", \
            "0.0403037, 0.154731, 0.379038, 1.00588" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.289104, 0.416606, 0.646996, 1.28664", \
            "0.334836, 0.462345, 0.692723, 1.33234", \
            "0.492603, 0.620138, 0.850528, 1.49012", \
            "1.14987, 1.27742, 1.50788, 2.14752" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0386509, 0.216587, 0.547614, 1.46883", \
            "0.0386313, 0.21659, 0.547618, 1.46883", \
            "0.038657, 0.216583, 0.547614, 1.46883", \
            "0.0386195, 0.216574, 0.547618, 1.46883" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0138697, 0.0134196, 0.0112811, 0.0047076", \
            "0.0137502, 0.013822, 0.0121862, 0.0059436", \
            "0.0137414, 0.0140633, 0.0136675, 0.0091788", \
            "0.0148564, 0.0151948, 0.0153042, 0.0148848" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00995155, 0.0102815, 0.010398, 0.0104652", \
            "0.00985483, 0.010165, 0.0102818, 0.0103574", \
            "0.00982426, 0.0101187, 0.0102207, 0.0103041", \
            "0.0110232, 0.0113003, 0.011394, 0.0114698" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0562273, 0.0559938, 0.05391, 0.0473616", \
            "0.0592306, 0.05951, 0.0582204, 0.0522912", \
            "0.073997, 0.0743824, 0.0742284, 0.070692", \
            "0.139679, 0.140051, 0.140128, 0.139885" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "IQN";
    }
  }
}
