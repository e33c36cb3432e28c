/* ============================================================================
   seq_dfrbp_tt.lib    hand-written sequential test library, corner tt
   ============================================================================ */

/* Hand-written test input in the shape of the kit's sg13g2_dfrbp_1, not a
   characterisation. The stated point, 0.0966 ns and 0.0234 pF, lies halfway
   along each slew index and a quarter of the way along the load index. */

library (seq_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 155.000;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 100.000;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 110.000;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 120.000;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 130.000;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 140.000;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 150.000;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 160.000;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 170.000;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 180.000;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 190.000;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 200.000;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 210.000;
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
            "0.080, 0.100, 0.300" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.060, 0.080, 0.250" \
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
            "0.040, 0.060, 0.200", \
            "0.080, 0.100, 0.240", \
            "0.300, 0.320, 0.400" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.050, 0.070, 0.200", \
            "0.090, 0.110, 0.250", \
            "0.300, 0.320, 0.400" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.020, 0.000, 0.100", \
            "-0.040, -0.020, 0.080", \
            "-0.100, -0.080, 0.000" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.010, 0.030, 0.100", \
            "0.030, 0.050, 0.120", \
            "0.060, 0.080, 0.150" \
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
            "0.050, 0.030, 0.010", \
            "0.090, 0.070, 0.050", \
            "0.200, 0.180, 0.150" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.010, 0.030, 0.060", \
            "0.030, 0.050, 0.080", \
            "0.080, 0.100, 0.130" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.100, 0.120, 0.300" \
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
            "0.200, 0.280", \
            "0.220, 0.300" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.030, 0.150", \
            "0.050, 0.170" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.180, 0.260", \
            "0.200, 0.280" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.020, 0.120", \
            "0.040, 0.140" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.120, 0.200", \
            "0.140, 0.220" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.024, 0.124", \
            "0.044, 0.144" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.00400, 0.00600", \
            "0.00440, 0.00640" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.00300, 0.00500", \
            "0.00340, 0.00540" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_2x2) {
          values ( \
            "0.00200, 0.00400", \
            "0.00240, 0.00440" \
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
            "0.240, 0.320", \
            "0.260, 0.340" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.034, 0.154", \
            "0.054, 0.174" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.220, 0.300", \
            "0.240, 0.320" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.022, 0.122", \
            "0.042, 0.142" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ( \
            "0.160, 0.240", \
            "0.180, 0.260" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.036, 0.156", \
            "0.056, 0.176" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.00500, 0.00700", \
            "0.00540, 0.00740" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.00360, 0.00560", \
            "0.00400, 0.00600" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_2x2) {
          values ( \
            "0.00260, 0.00460", \
            "0.00300, 0.00500" \
          );
        }
      }
    }
  }
}
