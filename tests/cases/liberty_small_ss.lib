/* ============================================================================
   liberty_small_ss.lib    small test library, corner ss
   ============================================================================ */

/* The indices put the stated point, 0.0966 ns and 0.0234 pF, halfway
   along index_1 and a quarter of the way along index_2. */

library (small_ss) {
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
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0906");
  }
  cell (fuv_inv_2) {
    area : 15.12;
    cell_leakage_power : 650.0;
    leakage_power () {
      when : "A";
      value : 900.0;
    }
    leakage_power () {
      when : "!A";
      value : 400.0;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0906;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.080, 0.240", \
            "0.120, 0.320" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.040, 0.280", \
            "0.080, 0.320" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.060, 0.180", \
            "0.100, 0.260" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.032, 0.200", \
            "0.064, 0.240" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.0016, 0.0024", \
            "0.0020, 0.0028" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0906");
          values ( \
            "0.0012, 0.0016", \
            "0.0016, 0.0024" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0028;
      rise_capacitance_range (0.0030, 0.0030);
      fall_capacitance_range (0.0028, 0.0028);
      max_transition : 0.1746;
    }
  }
  cell (fuv_tap) {
    area : 6.048;
    cell_leakage_power : 30.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
