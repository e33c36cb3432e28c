/* ============================================================================
   domino_small_tt.lib    hand-written domino test library, corner tt
   ============================================================================ */

/* Hand-written test input, not a characterisation. It holds fuv_dmaj3_1
   with the arcs and input checks of its characterised Liberty, and its
   peer fuv_maj3_1 with arcs from A and B only. The stated point, 0.0966 ns
   and 0.0234 pF, lies halfway along each slew index and a quarter of the
   way along the load index. */

library (domino_small_tt) {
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
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0906");
  }
  cell (fuv_dmaj3_1) {
    area : 30.24;
    cell_leakage_power : 175.000;
    leakage_power () {
      when : "!A&!B&!C&!CLK";
      value : 100.000;
    }
    leakage_power () {
      when : "!A&!B&!C&CLK";
      value : 110.000;
    }
    leakage_power () {
      when : "!A&!B&C&!CLK";
      value : 120.000;
    }
    leakage_power () {
      when : "!A&!B&C&CLK";
      value : 130.000;
    }
    leakage_power () {
      when : "!A&B&!C&!CLK";
      value : 140.000;
    }
    leakage_power () {
      when : "!A&B&!C&CLK";
      value : 150.000;
    }
    leakage_power () {
      when : "!A&B&C&!CLK";
      value : 160.000;
    }
    leakage_power () {
      when : "!A&B&C&CLK";
      value : 170.000;
    }
    leakage_power () {
      when : "A&!B&!C&!CLK";
      value : 180.000;
    }
    leakage_power () {
      when : "A&!B&!C&CLK";
      value : 190.000;
    }
    leakage_power () {
      when : "A&!B&C&!CLK";
      value : 200.000;
    }
    leakage_power () {
      when : "A&!B&C&CLK";
      value : 210.000;
    }
    leakage_power () {
      when : "A&B&!C&!CLK";
      value : 220.000;
    }
    leakage_power () {
      when : "A&B&!C&CLK";
      value : 230.000;
    }
    leakage_power () {
      when : "A&B&C&!CLK";
      value : 240.000;
    }
    leakage_power () {
      when : "A&B&C&CLK";
      value : 250.000;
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
            "0.040, 0.060, 0.200", \
            "0.080, 0.100, 0.240", \
            "0.300, 0.320, 0.400" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.020, 0.000, 0.100", \
            "0.020, 0.040, 0.140", \
            "0.200, 0.220, 0.300" \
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
            "0.050, 0.070, 0.210", \
            "0.090, 0.110, 0.250", \
            "0.310, 0.330, 0.410" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.020, 0.000, 0.100", \
            "0.020, 0.040, 0.140", \
            "0.200, 0.220, 0.300" \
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
            "0.040, 0.060, 0.200", \
            "0.080, 0.100, 0.240", \
            "0.300, 0.320, 0.400" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.030, -0.010, 0.090", \
            "0.010, 0.030, 0.130", \
            "0.190, 0.210, 0.290" \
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
            "0.050, 0.130", \
            "0.070, 0.170" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.016, 0.096", \
            "0.032, 0.112" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.0030, 0.0040", \
            "0.0034, 0.0044" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0020, 0.0024", \
            "0.0024, 0.0028" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.060, 0.140", \
            "0.080, 0.180" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0026, 0.0036", \
            "0.0030, 0.0040" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.064, 0.144", \
            "0.084, 0.184" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
            "0.0026, 0.0036", \
            "0.0030, 0.0040" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.056, 0.136", \
            "0.076, 0.176" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) {
          values ( \
            "0.0026, 0.0036", \
            "0.0030, 0.0040" \
          );
        }
      }
    }
  }
  cell (fuv_maj3_1) {
    area : 30.24;
    cell_leakage_power : 120.000;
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
            "0.080, 0.200", \
            "0.100, 0.240" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.060, 0.140", \
            "0.080, 0.180" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.016, 0.096", \
            "0.032, 0.112" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.0040, 0.0050", \
            "0.0044, 0.0054" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0030, 0.0034", \
            "0.0034, 0.0038" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.084, 0.204", \
            "0.104, 0.244" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.020, 0.140", \
            "0.040, 0.160" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.056, 0.136", \
            "0.076, 0.176" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.016, 0.096", \
            "0.032, 0.112" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
            "0.0036, 0.0046", \
            "0.0040, 0.0050" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0028, 0.0032", \
            "0.0032, 0.0036" \
          );
        }
      }
    }
  }
}
