/* Datasheet test case: kit cells at tt on a 2 x 2 grid, the project's draft figures scaled for the test, not a characterisation */
library (kit_tt_1p20V_25C) {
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
  operating_conditions (kit_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kit_tt_1p20V_25C;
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 65.4509;
    leakage_power () {
      value : 42.3852;
      when : "!A";
    }
    leakage_power () {
      value : 88.5166;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00285041;
      rise_capacitance : 0.00284234;
      fall_capacitance : 0.00285846;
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
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0191663, 0.0878233", \
            "0.0405846, 0.121051" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0128354, 0.109965", \
            "0.0297638, 0.110408" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0166364, 0.065426", \
            "0.0370885, 0.100501" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00921088, 0.0732206", \
            "0.0249161, 0.0750853" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00334991, 0.00370787", \
            "0.0035135, 0.00363237" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "-0.00060907, -0.000258277", \
            "-0.00060006, -0.000388544" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_footprint : "dfrtn";
    cell_leakage_power : 1499.49;
    leakage_power () {
      value : 42.5416;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2755.94;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 686.95;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2512.54;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00502164;
      rise_capacitance : 0.00499242;
      fall_capacitance : 0.00505087;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "-0.00164156, -0.00173793" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00745846, 0.00738214" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0017183;
      rise_capacitance : 0.00169242;
      fall_capacitance : 0.00174419;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00441707, 0.00435564" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00523312, 0.00517754" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00347159;
      rise_capacitance : 0.00347041;
      fall_capacitance : 0.00347277;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "-0.00436625, -0.00432643" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00433399, 0.00432368" \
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
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.152239, 0.303534", \
            "0.195964, 0.346773" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.067269, 0.270378", \
            "0.0673414, 0.270406" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.202902, 0.279426", \
            "0.248007, 0.324668" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0361822, 0.126599", \
            "0.0367676, 0.12703" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.365166, 0.439594", \
            "0.425949, 0.500361" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0376121, 0.123267", \
            "0.0377016, 0.123301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00990051, 0.010665", \
            "0.00976507, 0.0104567" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0146293, 0.0152253", \
            "0.0143276, 0.0149022" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0806217, 0.0812433", \
            "0.0840535, 0.0845841" \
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
            "0.241441, 0.419152", \
            "0.286752, 0.464444" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0276415, 0.274026", \
            "0.0281771, 0.273998" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.196798, 0.333735", \
            "0.24052, 0.377451" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0294263, 0.189899", \
            "0.0293567, 0.189888" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0146293, 0.0150004", \
            "0.0143276, 0.0146859" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00990051, 0.0101679", \
            "0.00976507, 0.0100316" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0806217, 0.0810986", \
            "0.0840535, 0.0844445" \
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
