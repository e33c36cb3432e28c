/* ============================================================================
   seq_dfrbp_ss.lib    hand-written sequential test library, corner ss
   ============================================================================ */

/* Hand-written test input in the shape of the kit's sg13g2_dfrbp_1, not a
   characterisation. The stated point, 0.0966 ns and 0.0234 pF, lies halfway
   along each slew index and a quarter of the way along the load index.
   Every table and leakage value is 1.5 times that of seq_dfrbp_tt.lib. */

library (seq_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0906");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1746, 0.5");
    index_2 ("0.0186, 0.1746, 0.5");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1746, 0.5");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0906");
  }
  cell (fuv_dfrbp_1) {
    area : 157.248;
    cell_leakage_power : 232.500;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 150.000;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 165.000;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 180.000;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 195.000;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 210.000;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 225.000;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 240.000;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 255.000;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 270.000;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 285.000;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 300.000;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 315.000;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0020;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.120, 0.150, 0.450" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.090, 0.120, 0.375" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.060, 0.090, 0.300", \
            "0.120, 0.150, 0.360", \
            "0.450, 0.480, 0.600" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.075, 0.105, 0.300", \
            "0.135, 0.165, 0.375", \
            "0.450, 0.480, 0.600" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.030, 0.000, 0.150", \
            "-0.060, -0.030, 0.120", \
            "-0.150, -0.120, 0.000" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.015, 0.045, 0.150", \
            "0.045, 0.075, 0.180", \
            "0.090, 0.120, 0.225" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.075, 0.045, 0.015", \
            "0.135, 0.105, 0.075", \
            "0.300, 0.270, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.015, 0.045, 0.090", \
            "0.045, 0.075, 0.120", \
            "0.120, 0.150, 0.195" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.150, 0.180, 0.450" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.0906;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.300, 0.420", \
            "0.330, 0.450" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.045, 0.225", \
            "0.075, 0.255" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.270, 0.390", \
            "0.300, 0.420" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.030, 0.180", \
            "0.060, 0.210" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.180, 0.300", \
            "0.210, 0.330" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.036, 0.186", \
            "0.066, 0.216" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.00600, 0.00900", \
            "0.00660, 0.00960" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.00450, 0.00750", \
            "0.00510, 0.00810" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_2x2) {
          values ( \
            "0.00300, 0.00600", \
            "0.00360, 0.00660" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.0906;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.360, 0.480", \
            "0.390, 0.510" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.051, 0.231", \
            "0.081, 0.261" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.330, 0.450", \
            "0.360, 0.480" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.033, 0.183", \
            "0.063, 0.213" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ( \
            "0.240, 0.360", \
            "0.270, 0.390" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.054, 0.234", \
            "0.084, 0.264" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.00750, 0.01050", \
            "0.00810, 0.01110" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.00540, 0.00840", \
            "0.00600, 0.00900" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_2x2) {
          values ( \
            "0.00390, 0.00690", \
            "0.00450, 0.00750" \
          );
        }
      }
    }
  }
}
