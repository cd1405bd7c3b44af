/* Datasheet test case: kit cells at ss on a 2 x 2 grid, the project's draft figures scaled for the test, not a characterisation */
library (kit_ss_1p08V_125C) {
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
  operating_conditions (kit_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : kit_ss_1p08V_125C;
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
    cell_leakage_power : 333.906;
    leakage_power () {
      value : 157.552;
      when : "!A";
    }
    leakage_power () {
      value : 510.26;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00275077;
      rise_capacitance : 0.00274692;
      fall_capacitance : 0.00275461;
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
            "0.026559, 0.13379", \
            "0.0557045, 0.168595" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0190812, 0.170213", \
            "0.034439, 0.170215" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0228984, 0.104326", \
            "0.0509024, 0.140247" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0139392, 0.121581", \
            "0.0292885, 0.121596" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00280643, 0.00301173", \
            "0.00275645, 0.00295284" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "-0.000309377, -0.000109306", \
            "-0.000420714, -0.000191269" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_footprint : "dfrtn";
    cell_leakage_power : 7497.47;
    leakage_power () {
      value : 212.708;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 13779.7;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3434.75;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 12562.7;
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
            "-0.00246233, -0.0026069" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0111877, 0.0110732" \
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
            "0.0066256, 0.00653346" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00784967, 0.0077663" \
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
            "-0.00654937, -0.00648965" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.00650099, 0.00648551" \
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
            "0.228358, 0.455301", \
            "0.293945, 0.520159" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.100904, 0.405567", \
            "0.101012, 0.405609" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.304353, 0.419139", \
            "0.372011, 0.487003" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0542732, 0.189899", \
            "0.0551515, 0.190545" \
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
            "0.547749, 0.659392", \
            "0.638923, 0.750542" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0564182, 0.184901", \
            "0.0565524, 0.184952" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0148508, 0.0159975", \
            "0.0146476, 0.015685" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0219439, 0.0228379", \
            "0.0214914, 0.0223532" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.120932, 0.121865", \
            "0.12608, 0.126876" \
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
            "0.362162, 0.628727", \
            "0.430128, 0.696667" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0414622, 0.411039", \
            "0.0422656, 0.410997" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.295197, 0.500602", \
            "0.36078, 0.566177" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0441395, 0.284848", \
            "0.0440351, 0.284831" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0219439, 0.0225007", \
            "0.0214914, 0.0220288" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0148508, 0.0152518", \
            "0.0146476, 0.0150474" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.120932, 0.121648", \
            "0.12608, 0.126667" \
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
