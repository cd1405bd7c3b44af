/* Datasheet test case: draft figures at ss, trimmed; the flip-flop has no ss draft, so its delays, energies and checks are the tt ones times 1.5, its leakage times 5 and its capacitance times 0.97 */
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
  cell (adtally_inv_1) {
    area : 4.8384;
    cell_footprint : "inv";
    cell_leakage_power : 278.255;
    leakage_power () {
      value : 131.293;
      when : "!A";
    }
    leakage_power () {
      value : 425.217;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00289555;
      rise_capacitance : 0.0028915;
      fall_capacitance : 0.00289959;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.027101, 0.13652, 0.336033", \
            "0.0568413, 0.172036, 0.371969", \
            "0.0987994, 0.2787, 0.4786" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0194706, 0.173687, 0.459047", \
            "0.0351418, 0.173689, 0.459045", \
            "0.0775527, 0.19621, 0.459047" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0233657, 0.106455, 0.258251", \
            "0.0519412, 0.143109, 0.295149", \
            "0.0926717, 0.251217, 0.404546" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0142237, 0.124062, 0.327843", \
            "0.0298862, 0.124078, 0.327831", \
            "0.0698887, 0.154642, 0.329273" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0028637, 0.00307319, 0.003095", \
            "0.0028127, 0.0030131, 0.00309486", \
            "0.00298276, 0.00294334, 0.00302347" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "-0.000315691, -0.000111537, -9.2572e-05", \
            "-0.0004293, -0.000195172, -0.000129174", \
            "-0.000255703, -0.000268298, -0.000188273" \
          );
        }
      }
    }
  }
  cell (adtally_tap_1) {
    area : 3.2256;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (adtally_dfrtn_1) {
    area : 32.256;
    cell_footprint : "dfrtn";
    cell_leakage_power : 31582;
    leakage_power () {
      value : 1063.54;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 62635;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 14311.5;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 48318.1;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00442818;
      rise_capacitance : 0.0044024;
      fall_capacitance : 0.00445395;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.148418, 0.513867" \
          );
        }
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.339843, 0.508066" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00175881, -0.00186207, -0.00177498" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0079912, 0.00790944, 0.00801751" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00151523;
      rise_capacitance : 0.0014924;
      fall_capacitance : 0.00153806;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.24082, 0.40957", \
            "0.24082, 0.404297" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.325195, 0.467579", \
            "0.430663, 0.5625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.135352, 0.0878907", \
            "0.283008, 0.203906" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "-0.117773, -0.233789", \
            "-0.275976, -0.370899" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00473258, 0.00466675, 0.00474965" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00560691, 0.00554736, 0.0055426" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00306131;
      rise_capacitance : 0.00306027;
      fall_capacitance : 0.00306235;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.256641, 0.40957", \
            "0.261913, 0.40957" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "-0.0492188, -0.159962", \
            "0.0720703, -0.0492188" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.38625, 1.00693" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00467812, -0.00463547, -0.00461994" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00464357, 0.00463251, 0.00461986" \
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
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.163113, 0.325215, 0.608538", \
            "0.209961, 0.371542, 0.655401", \
            "0.32425, 0.486178, 0.770298" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0720739, 0.28969, 0.694608", \
            "0.0721515, 0.289721, 0.694602", \
            "0.0809184, 0.290823, 0.694653" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.217395, 0.299385, 0.436922", \
            "0.265722, 0.347859, 0.485541", \
            "0.382105, 0.464628, 0.602349" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0387666, 0.135642, 0.320304", \
            "0.0393939, 0.136103, 0.320717", \
            "0.0401306, 0.136592, 0.32103" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.391249, 0.470994, 0.633288", \
            "0.456373, 0.536102, 0.70116", \
            "0.686723, 0.766395, 0.935361" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0402987, 0.132072, 0.37944", \
            "0.0403946, 0.132108, 0.379437", \
            "0.0404521, 0.132157, 0.379434" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0106077, 0.0114268, 0.0121203", \
            "0.0104626, 0.0112036, 0.0119963", \
            "0.0104046, 0.0110088, 0.0119097" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0156743, 0.0163128, 0.0167605", \
            "0.015351, 0.0159666, 0.0164046", \
            "0.015274, 0.0159262, 0.0163275" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0863804, 0.0870464, 0.0676695", \
            "0.0900573, 0.0906258, 0.0696699", \
            "0.110605, 0.11109, 0.0802909" \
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
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.258687, 0.449091, 0.794106", \
            "0.307235, 0.497619, 0.842635", \
            "0.423553, 0.614122, 0.959144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0296159, 0.2936, 0.790047", \
            "0.0301897, 0.293569, 0.790049", \
            "0.0296142, 0.293604, 0.790051" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.210855, 0.357573, 0.605439", \
            "0.2577, 0.404412, 0.65228", \
            "0.373343, 0.520343, 0.768264" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0315282, 0.203463, 0.540246", \
            "0.0314536, 0.203451, 0.54024", \
            "0.0320496, 0.203554, 0.540247" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.431902, 0.621708, 0.966848", \
            "0.497036, 0.686804, 1.03195", \
            "0.727399, 0.917164, 1.2623" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0293574, 0.293532, 0.790047", \
            "0.0295844, 0.293524, 0.790041", \
            "0.0296834, 0.29352, 0.790044" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0156743, 0.0160719, 0.0161209", \
            "0.015351, 0.0157349, 0.0157929", \
            "0.015274, 0.0156348, 0.0157042" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0106077, 0.0108942, 0.0109253", \
            "0.0104626, 0.0107481, 0.0107803", \
            "0.0104046, 0.0106776, 0.0107203" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0863804, 0.0868914, 0.0869742", \
            "0.0900573, 0.0904763, 0.0905688", \
            "0.110605, 0.110958, 0.111058" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
