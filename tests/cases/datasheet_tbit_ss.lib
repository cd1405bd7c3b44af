/* Datasheet test case: the toggle bit of lib/adtally_ss_1p08V_125C.lib, written by python -m adtally.characterize, with the other cells left out */
library (adtally_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (adtally_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : adtally_ss_1p08V_125C;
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
    cell_leakage_power : 1283.94;
    leakage_power () {
      value : 791.321;
      when : "!CLK&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1180.67;
      when : "CLK&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1298.54;
      when : "!CLK&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1472.2;
      when : "!CLK&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1215.1;
      when : "CLK&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1745.83;
      when : "CLK&RESET_B&Q&!Q_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0043831;
      rise_capacitance : 0.00432732;
      fall_capacitance : 0.00443888;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.150258, 0.888117" \
          );
        }
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.379969, 0.804586" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.000953144, 0.00086254, 0.000858038, 0.00127755" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00573906, 0.00567256, 0.00565611, 0.006052" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00359558;
      rise_capacitance : 0.00359261;
      fall_capacitance : 0.00359854;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.289348, 0.398984", \
            "0.342754, 0.444609" \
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
            "-0.0524609, -0.155648", \
            "0.197246, 0.0808398" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.345164, 0.755859" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00464607, 0.00458524, 0.00454734, 0.00473684" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          values ( \
            "0.00715714, 0.0071048, 0.00705091, 0.00742002" \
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
            "0.177845, 0.347116, 0.643331, 1.46313", \
            "0.21016, 0.379154, 0.675644, 1.49554", \
            "0.303594, 0.472164, 0.769286, 1.58984", \
            "0.533792, 0.707722, 1.0036, 1.82378" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0763832, 0.3055, 0.731482, 1.89737", \
            "0.0763988, 0.305516, 0.731485, 1.89737", \
            "0.0785019, 0.305625, 0.731493, 1.89737", \
            "0.110451, 0.312373, 0.733465, 1.8977" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.235652, 0.325649, 0.478961, 0.901846", \
            "0.269563, 0.359745, 0.51321, 0.936401", \
            "0.366585, 0.45692, 0.610448, 1.03399", \
            "0.602568, 0.693985, 0.847687, 1.27141" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0420023, 0.149543, 0.35535, 0.926151", \
            "0.0423724, 0.150064, 0.355799, 0.926498", \
            "0.0426868, 0.150339, 0.356041, 0.92671", \
            "0.0461699, 0.151709, 0.356651, 0.927235" \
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
            "0.358787, 0.44781, 0.620031, 1.28825", \
            "0.402872, 0.491848, 0.66542, 1.33377", \
            "0.554423, 0.643297, 0.819316, 1.48835", \
            "1.20819, 1.29665, 1.47948, 2.1516" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0460969, 0.147929, 0.408773, 1.03843", \
            "0.0460214, 0.147916, 0.408769, 1.03844", \
            "0.0460001, 0.147939, 0.408769, 1.03844", \
            "0.0456766, 0.147927, 0.408784, 1.03844" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0080968, 0.0083093, 0.0083254, 0.00837216", \
            "0.00803964, 0.00825455, 0.00836082, 0.0084834", \
            "0.00791181, 0.00810076, 0.00835553, 0.0087588", \
            "0.00822104, 0.0083363, 0.0085927, 0.00936468" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0112405, 0.0115061, 0.0116601, 0.012023", \
            "0.011158, 0.0113967, 0.0115446, 0.0119092", \
            "0.0110501, 0.0112719, 0.0114046, 0.0117579", \
            "0.0113476, 0.0115562, 0.0116845, 0.0120358" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0431594, 0.043257, 0.0302579, 0.0486345", \
            "0.0441861, 0.0442589, 0.0308141, 0.049201", \
            "0.0502152, 0.0502465, 0.0338648, 0.0523114", \
            "0.0804807, 0.0804502, 0.0490142, 0.0676798" \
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
            "0.314169, 0.514168, 0.877153, 1.88418", \
            "0.348315, 0.548291, 0.911329, 1.9184", \
            "0.445515, 0.645424, 1.00845, 2.01569", \
            "0.682729, 0.882521, 1.24533, 2.25291" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0607119, 0.337274, 0.851747, 2.28373", \
            "0.0607785, 0.337269, 0.851751, 2.28373", \
            "0.0608412, 0.337317, 0.85178, 2.28375", \
            "0.0610374, 0.337015, 0.851695, 2.28379" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.266071, 0.425373, 0.706562, 1.4856", \
            "0.298369, 0.457533, 0.738722, 1.51782", \
            "0.391928, 0.55104, 0.832137, 1.6113", \
            "0.629763, 0.789269, 1.07022, 1.84929" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0601005, 0.25815, 0.635998, 1.68964", \
            "0.0601448, 0.258143, 0.636004, 1.68964", \
            "0.0602098, 0.258147, 0.636003, 1.68964", \
            "0.0624867, 0.258463, 0.636044, 1.68963" \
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
            "0.438889, 0.639403, 1.00178, 2.00818", \
            "0.483015, 0.683559, 1.04591, 2.05227", \
            "0.634621, 0.83516, 1.1975, 2.20382", \
            "1.28835, 1.4889, 1.85132, 2.85764" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0600276, 0.336922, 0.851554, 2.28364", \
            "0.0600743, 0.33692, 0.851557, 2.28364", \
            "0.0600344, 0.336934, 0.851555, 2.28364", \
            "0.0600731, 0.336933, 0.851558, 2.28364" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0112405, 0.0113116, 0.0106671, 0.0084348", \
            "0.011158, 0.0113384, 0.0108167, 0.00866484", \
            "0.0110501, 0.0113125, 0.0111213, 0.00934848", \
            "0.0113476, 0.0115989, 0.0116949, 0.0112946" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0080968, 0.00835484, 0.00844876, 0.00850863", \
            "0.00803964, 0.00828466, 0.00837879, 0.00844379", \
            "0.00791181, 0.00815046, 0.0082367, 0.00830859", \
            "0.00822104, 0.00845164, 0.00852593, 0.00859423" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0431594, 0.043365, 0.0427702, 0.0405572", \
            "0.0441861, 0.044473, 0.0440683, 0.0420185", \
            "0.0502152, 0.0505245, 0.0504468, 0.0489877", \
            "0.0804807, 0.0807721, 0.0808294, 0.0805853" \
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
