/* ============================================================================
   domino_timing.lib    hand-written fuv_dmaj3_1 for the OpenSTA domino test
   ============================================================================ */

/* A hand-written test input, not characterised. It holds fuv_dmaj3_1 with
   the arcs and input checks that its characterised Liberty will carry, at
   plausible tt values. Delay tables are linear in slew and load, and the
   constraint tables are linear in both slews, so OpenSTA's interpolation
   can be checked by hand. */

library (domino_timing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.3;
  default_max_capacitance : 0.3;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.3294, 1.3");
    index_2 ("0.01, 0.3294, 1.3");
  }
  cell (fuv_dmaj3_1) {
    area : 30.24;
    cell_leakage_power : 150;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
      max_transition : 1.3;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0500, 0.0372, -0.0016", \
            "0.0883, 0.0756, 0.0367", \
            "0.2048, 0.1920, 0.1532" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0000, 0.0192, 0.0774", \
            "-0.0160, 0.0032, 0.0614", \
            "-0.0645, -0.0453, 0.0129" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0500, 0.0372, -0.0016", \
            "0.0883, 0.0756, 0.0367", \
            "0.2048, 0.1920, 0.1532" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0000, 0.0192, 0.0774", \
            "-0.0160, 0.0032, 0.0614", \
            "-0.0645, -0.0453, 0.0129" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0500, 0.0372, -0.0016", \
            "0.0883, 0.0756, 0.0367", \
            "0.2048, 0.1920, 0.1532" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0000, 0.0192, 0.0774", \
            "-0.0160, 0.0032, 0.0614", \
            "-0.0645, -0.0453, 0.0129" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & ((A & B) | (B & C) | (C & A))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0962, 0.1903, 0.2558, 0.3642, 0.5456, 0.8480, 1.3520", \
            "0.1135, 0.2076, 0.2731, 0.3815, 0.5629, 0.8653, 1.3693", \
            "0.1290, 0.2231, 0.2886, 0.3970, 0.5784, 0.8808, 1.3848", \
            "0.1601, 0.2542, 0.3197, 0.4280, 0.6095, 0.9119, 1.4159", \
            "0.2224, 0.3164, 0.3820, 0.4903, 0.6718, 0.9742, 1.4782", \
            "0.2842, 0.3783, 0.4438, 0.5522, 0.7336, 1.0360, 1.5400", \
            "0.3542, 0.4483, 0.5138, 0.6222, 0.8036, 1.1060, 1.6100" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165, 0.1061, 0.1685, 0.2717, 0.4445, 0.7325, 1.2125", \
            "0.0208, 0.1104, 0.1728, 0.2760, 0.4488, 0.7368, 1.2168", \
            "0.0247, 0.1143, 0.1767, 0.2799, 0.4527, 0.7407, 1.2207", \
            "0.0325, 0.1221, 0.1845, 0.2877, 0.4605, 0.7485, 1.2285", \
            "0.0480, 0.1376, 0.2000, 0.3032, 0.4760, 0.7640, 1.2440", \
            "0.0635, 0.1531, 0.2155, 0.3187, 0.4915, 0.7795, 1.2595", \
            "0.0810, 0.1706, 0.2330, 0.3362, 0.5090, 0.7970, 1.2770" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648, 0.1275, 0.1712, 0.2434, 0.3644, 0.5660, 0.9020", \
            "0.0821, 0.1448, 0.1885, 0.2608, 0.3817, 0.5833, 0.9193", \
            "0.0976, 0.1603, 0.2040, 0.2762, 0.3972, 0.5988, 0.9348", \
            "0.1287, 0.1914, 0.2351, 0.3073, 0.4283, 0.6299, 0.9659", \
            "0.1910, 0.2537, 0.2974, 0.3696, 0.4906, 0.6922, 1.0282", \
            "0.2528, 0.3155, 0.3592, 0.4314, 0.5524, 0.7540, 1.0900", \
            "0.3228, 0.3855, 0.4292, 0.5014, 0.6224, 0.8240, 1.1600" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135, 0.0807, 0.1275, 0.2049, 0.3345, 0.5505, 0.9105", \
            "0.0178, 0.0850, 0.1318, 0.2092, 0.3388, 0.5548, 0.9148", \
            "0.0217, 0.0889, 0.1357, 0.2131, 0.3427, 0.5587, 0.9187", \
            "0.0295, 0.0967, 0.1435, 0.2209, 0.3505, 0.5665, 0.9265", \
            "0.0450, 0.1122, 0.1590, 0.2364, 0.3660, 0.5820, 0.9420", \
            "0.0605, 0.1277, 0.1745, 0.2519, 0.3815, 0.5975, 0.9575", \
            "0.0780, 0.1452, 0.1920, 0.2694, 0.3990, 0.6150, 0.9750" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0867, 0.1808, 0.2463, 0.3547, 0.5361, 0.8385, 1.3425", \
            "0.1084, 0.2024, 0.2680, 0.3763, 0.5577, 0.8601, 1.3641", \
            "0.1277, 0.2218, 0.2873, 0.3957, 0.5771, 0.8795, 1.3835", \
            "0.1666, 0.2606, 0.3261, 0.4345, 0.6159, 0.9183, 1.4224", \
            "0.2444, 0.3385, 0.4040, 0.5124, 0.6938, 0.9962, 1.5002", \
            "0.3217, 0.4158, 0.4813, 0.5897, 0.7711, 1.0735, 1.5775", \
            "0.4092, 0.5033, 0.5688, 0.6772, 0.8586, 1.1610, 1.6650" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165, 0.1061, 0.1685, 0.2717, 0.4445, 0.7325, 1.2125", \
            "0.0208, 0.1104, 0.1728, 0.2760, 0.4488, 0.7368, 1.2168", \
            "0.0247, 0.1143, 0.1767, 0.2799, 0.4527, 0.7407, 1.2207", \
            "0.0325, 0.1221, 0.1845, 0.2877, 0.4605, 0.7485, 1.2285", \
            "0.0480, 0.1376, 0.2000, 0.3032, 0.4760, 0.7640, 1.2440", \
            "0.0635, 0.1531, 0.2155, 0.3187, 0.4915, 0.7795, 1.2595", \
            "0.0810, 0.1706, 0.2330, 0.3362, 0.5090, 0.7970, 1.2770" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0867, 0.1808, 0.2463, 0.3547, 0.5361, 0.8385, 1.3425", \
            "0.1084, 0.2024, 0.2680, 0.3763, 0.5577, 0.8601, 1.3641", \
            "0.1277, 0.2218, 0.2873, 0.3957, 0.5771, 0.8795, 1.3835", \
            "0.1666, 0.2606, 0.3261, 0.4345, 0.6159, 0.9183, 1.4224", \
            "0.2444, 0.3385, 0.4040, 0.5124, 0.6938, 0.9962, 1.5002", \
            "0.3217, 0.4158, 0.4813, 0.5897, 0.7711, 1.0735, 1.5775", \
            "0.4092, 0.5033, 0.5688, 0.6772, 0.8586, 1.1610, 1.6650" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165, 0.1061, 0.1685, 0.2717, 0.4445, 0.7325, 1.2125", \
            "0.0208, 0.1104, 0.1728, 0.2760, 0.4488, 0.7368, 1.2168", \
            "0.0247, 0.1143, 0.1767, 0.2799, 0.4527, 0.7407, 1.2207", \
            "0.0325, 0.1221, 0.1845, 0.2877, 0.4605, 0.7485, 1.2285", \
            "0.0480, 0.1376, 0.2000, 0.3032, 0.4760, 0.7640, 1.2440", \
            "0.0635, 0.1531, 0.2155, 0.3187, 0.4915, 0.7795, 1.2595", \
            "0.0810, 0.1706, 0.2330, 0.3362, 0.5090, 0.7970, 1.2770" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0867, 0.1808, 0.2463, 0.3547, 0.5361, 0.8385, 1.3425", \
            "0.1084, 0.2024, 0.2680, 0.3763, 0.5577, 0.8601, 1.3641", \
            "0.1277, 0.2218, 0.2873, 0.3957, 0.5771, 0.8795, 1.3835", \
            "0.1666, 0.2606, 0.3261, 0.4345, 0.6159, 0.9183, 1.4224", \
            "0.2444, 0.3385, 0.4040, 0.5124, 0.6938, 0.9962, 1.5002", \
            "0.3217, 0.4158, 0.4813, 0.5897, 0.7711, 1.0735, 1.5775", \
            "0.4092, 0.5033, 0.5688, 0.6772, 0.8586, 1.1610, 1.6650" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165, 0.1061, 0.1685, 0.2717, 0.4445, 0.7325, 1.2125", \
            "0.0208, 0.1104, 0.1728, 0.2760, 0.4488, 0.7368, 1.2168", \
            "0.0247, 0.1143, 0.1767, 0.2799, 0.4527, 0.7407, 1.2207", \
            "0.0325, 0.1221, 0.1845, 0.2877, 0.4605, 0.7485, 1.2285", \
            "0.0480, 0.1376, 0.2000, 0.3032, 0.4760, 0.7640, 1.2440", \
            "0.0635, 0.1531, 0.2155, 0.3187, 0.4915, 0.7795, 1.2595", \
            "0.0810, 0.1706, 0.2330, 0.3362, 0.5090, 0.7970, 1.2770" \
          );
        }
      }
    }
  }
}
