/* ============================================================================
   domino_small_ss.lib    hand-written domino test library, corner ss
   ============================================================================ */

/* Hand-written test input, not a characterisation. It holds fuv_dmaj3_1
   with the arcs and input checks of its characterised Liberty, and its
   peer fuv_maj3_1 with arcs from A and B only. The stated point, 0.0966 ns
   and 0.0234 pF, lies halfway along each slew index and a quarter of the
   way along the load index. Every table is twice that of corner tt
   and every leakage four times. */

library (domino_small_ss) {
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
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0906");
  }
  cell (fuv_dmaj3_1) {
    area : 30.24;
    cell_leakage_power : 700.000;
    leakage_power () {
      when : "!A&!B&!C&!CLK";
      value : 400.000;
    }
    leakage_power () {
      when : "!A&!B&!C&CLK";
      value : 440.000;
    }
    leakage_power () {
      when : "!A&!B&C&!CLK";
      value : 480.000;
    }
    leakage_power () {
      when : "!A&!B&C&CLK";
      value : 520.000;
    }
    leakage_power () {
      when : "!A&B&!C&!CLK";
      value : 560.000;
    }
    leakage_power () {
      when : "!A&B&!C&CLK";
      value : 600.000;
    }
    leakage_power () {
      when : "!A&B&C&!CLK";
      value : 640.000;
    }
    leakage_power () {
      when : "!A&B&C&CLK";
      value : 680.000;
    }
    leakage_power () {
      when : "A&!B&!C&!CLK";
      value : 720.000;
    }
    leakage_power () {
      when : "A&!B&!C&CLK";
      value : 760.000;
    }
    leakage_power () {
      when : "A&!B&C&!CLK";
      value : 800.000;
    }
    leakage_power () {
      when : "A&!B&C&CLK";
      value : 840.000;
    }
    leakage_power () {
      when : "A&B&!C&!CLK";
      value : 880.000;
    }
    leakage_power () {
      when : "A&B&!C&CLK";
      value : 920.000;
    }
    leakage_power () {
      when : "A&B&C&!CLK";
      value : 960.000;
    }
    leakage_power () {
      when : "A&B&C&CLK";
      value : 1000.000;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0039;
      rise_capacitance : 0.0040;
      fall_capacitance : 0.0038;
      max_transition : 0.1746;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.080, 0.120, 0.400", \
            "0.160, 0.200, 0.480", \
            "0.600, 0.640, 0.800" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.040, 0.000, 0.200", \
            "0.040, 0.080, 0.280", \
            "0.400, 0.440, 0.600" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0041;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0040;
      max_transition : 0.1746;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.100, 0.140, 0.420", \
            "0.180, 0.220, 0.500", \
            "0.620, 0.660, 0.820" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.040, 0.000, 0.200", \
            "0.040, 0.080, 0.280", \
            "0.400, 0.440, 0.600" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0034;
      max_transition : 0.1746;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.080, 0.120, 0.400", \
            "0.160, 0.200, 0.480", \
            "0.600, 0.640, 0.800" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.060, -0.020, 0.180", \
            "0.020, 0.060, 0.260", \
            "0.380, 0.420, 0.580" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0029;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0029;
      max_transition : 0.1746;
    }
    pin (Y) {
      direction : output;
      function : "CLK & ((A & B) | (B & C) | (C & A))";
      max_capacitance : 0.0906;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.100, 0.260", \
            "0.140, 0.340" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.060, 0.140", \
            "0.100, 0.180" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.032, 0.192", \
            "0.064, 0.224" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.0060, 0.0080", \
            "0.0068, 0.0088" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0040, 0.0048", \
            "0.0048, 0.0056" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.120, 0.280", \
            "0.160, 0.360" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0052, 0.0072", \
            "0.0060, 0.0080" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.128, 0.288", \
            "0.168, 0.368" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
            "0.0052, 0.0072", \
            "0.0060, 0.0080" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.112, 0.272", \
            "0.152, 0.352" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) {
          values ( \
            "0.0052, 0.0072", \
            "0.0060, 0.0080" \
          );
        }
      }
    }
  }
  cell (fuv_maj3_1) {
    area : 30.24;
    cell_leakage_power : 480.000;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0055;
      rise_capacitance : 0.0055;
      fall_capacitance : 0.0055;
      max_transition : 0.1746;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0055;
      rise_capacitance : 0.0055;
      fall_capacitance : 0.0055;
      max_transition : 0.1746;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0055;
      rise_capacitance : 0.0055;
      fall_capacitance : 0.0055;
      max_transition : 0.1746;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (B & C) | (C & A)";
      max_capacitance : 0.0906;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.160, 0.400", \
            "0.200, 0.480" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.120, 0.280", \
            "0.160, 0.360" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.032, 0.192", \
            "0.064, 0.224" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0080, 0.0100", \
            "0.0088, 0.0108" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0060, 0.0068", \
            "0.0068, 0.0076" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.168, 0.408", \
            "0.208, 0.488" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.112, 0.272", \
            "0.152, 0.352" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.032, 0.192", \
            "0.064, 0.224" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
            "0.0072, 0.0092", \
            "0.0080, 0.0100" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0056, 0.0064", \
            "0.0064, 0.0072" \
          );
        }
      }
    }
  }
}
