/* Datasheet test case: draft figures of python -m adtally.characterize at tt, trimmed to three slews and three loads */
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
  cell (adtally_inv_1) {
    area : 4.8384;
    cell_footprint : "inv";
    cell_leakage_power : 54.5424;
    leakage_power () {
      value : 35.321;
      when : "!A";
    }
    leakage_power () {
      value : 73.7638;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00300043;
      rise_capacitance : 0.00299194;
      fall_capacitance : 0.00300891;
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
            "0.0195574, 0.0896156, 0.217129", \
            "0.0414129, 0.123521, 0.251317", \
            "0.0678241, 0.217647, 0.353082" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0130973, 0.112209, 0.296933", \
            "0.0303712, 0.112661, 0.296937", \
            "0.062589, 0.15648, 0.304689" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0169759, 0.0667612, 0.157527", \
            "0.0378454, 0.102552, 0.193462", \
            "0.0642054, 0.193824, 0.300183" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00939886, 0.0747149, 0.197546", \
            "0.0254246, 0.0766177, 0.197543", \
            "0.0565018, 0.126542, 0.213037" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00341828, 0.00378354, 0.00383124", \
            "0.0035852, 0.0037065, 0.00383243", \
            "0.00422447, 0.00382263, 0.00380517" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "-0.0006215, -0.000263548, -0.000226671", \
            "-0.000612306, -0.000396473, -0.000291762", \
            "8.32805e-06, -0.00034271, -0.000323508" \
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
    cell_leakage_power : 6316.4;
    leakage_power () {
      value : 212.708;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 12527;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2862.29;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 9663.62;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00456513;
      rise_capacitance : 0.00453856;
      fall_capacitance : 0.0045917;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.0989453, 0.342578" \
          );
        }
        fall_constraint (mpw_template) {
          index_1 ("0.0186, 0.3294");
          values ( \
            "0.226562, 0.338711" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00117254, -0.00124138, -0.00118332" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00532747, 0.00527296, 0.00534501" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00156209;
      rise_capacitance : 0.00153856;
      fall_capacitance : 0.00158563;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.160547, 0.273047", \
            "0.160547, 0.269531" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.216797, 0.311719", \
            "0.287109, 0.375" \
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
            "0.0902344, 0.0585938", \
            "0.188672, 0.135937" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "-0.0785156, -0.155859", \
            "-0.183984, -0.247266" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00315505, 0.00311117, 0.00316643" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00373794, 0.00369824, 0.00369507" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00315599;
      rise_capacitance : 0.00315492;
      fall_capacitance : 0.00315706;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.171094, 0.273047", \
            "0.174609, 0.273047" \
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
            "-0.0328125, -0.106641", \
            "0.0480469, -0.0328125" \
          );
        }
      }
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
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00311875, -0.00309031, -0.00307996" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00309571, 0.00308834, 0.00307991" \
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
            "0.108742, 0.21681, 0.405692", \
            "0.139974, 0.247695, 0.436934", \
            "0.216167, 0.324119, 0.513532" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0480493, 0.193127, 0.463072", \
            "0.048101, 0.193147, 0.463068", \
            "0.0539456, 0.193882, 0.463102" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.14493, 0.19959, 0.291281", \
            "0.177148, 0.231906, 0.323694", \
            "0.254737, 0.309752, 0.401566" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0258444, 0.0904281, 0.213536", \
            "0.0262626, 0.0907355, 0.213811", \
            "0.0267537, 0.0910612, 0.21402" \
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
            "0.260833, 0.313996, 0.422192", \
            "0.304249, 0.357401, 0.46744", \
            "0.457815, 0.51093, 0.623574" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0268658, 0.0880481, 0.25296", \
            "0.0269297, 0.0880723, 0.252958", \
            "0.0269681, 0.0881046, 0.252956" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00707179, 0.00761784, 0.0080802", \
            "0.00697505, 0.00746904, 0.00799752", \
            "0.00693642, 0.0073392, 0.0079398" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0104495, 0.0108752, 0.0111737", \
            "0.010234, 0.0106444, 0.0109364", \
            "0.0101827, 0.0106175, 0.010885" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0575869, 0.0580309, 0.045113", \
            "0.0600382, 0.0604172, 0.0464466", \
            "0.0737366, 0.0740598, 0.0535273" \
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
            "0.172458, 0.299394, 0.529404", \
            "0.204823, 0.331746, 0.561757", \
            "0.282369, 0.409415, 0.639429" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0197439, 0.195733, 0.526698", \
            "0.0201265, 0.195713, 0.526699", \
            "0.0197428, 0.195736, 0.526701" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.14057, 0.238382, 0.403626", \
            "0.1718, 0.269608, 0.434853", \
            "0.248895, 0.346895, 0.512176" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0210188, 0.135642, 0.360164", \
            "0.0209691, 0.135634, 0.36016", \
            "0.0213664, 0.135703, 0.360165" \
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
            "0.287935, 0.414472, 0.644565", \
            "0.331357, 0.457869, 0.687966", \
            "0.484933, 0.611443, 0.841536" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0195716, 0.195688, 0.526698", \
            "0.0197229, 0.195683, 0.526694", \
            "0.0197889, 0.19568, 0.526696" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0104495, 0.0107146, 0.0107473", \
            "0.010234, 0.0104899, 0.0105286", \
            "0.0101827, 0.0104232, 0.0104695" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00707179, 0.00726278, 0.00728352", \
            "0.00697505, 0.00716542, 0.00718685", \
            "0.00693642, 0.00711839, 0.00714686" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0575869, 0.0579276, 0.0579828", \
            "0.0600382, 0.0603175, 0.0603792", \
            "0.0737366, 0.0739718, 0.0740388" \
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
