/* ============================================================================
   checks_point_tt.lib    fuv_dfrbp_1 timing checks, 3 by 3 tables
   ============================================================================ */
/* The timing check groups of fuv_dfrbp_1 from lib/fuvote_tt.lib as
   char/char.tcl wrote it before the stated point joined the check index
   (commit 9fe3c10), cut to the input pins. */

library (checks_point_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.3294, 1.3");
    index_2 ("0.01, 0.3294, 1.3");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.3294, 1.3");
  }
  cell (fuv_dfrbp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331083;
      rise_capacitance : 0.00334908;
      rise_capacitance_range (0.00296357, 0.00338754);
      fall_capacitance : 0.00327258;
      fall_capacitance_range (0.00308135, 0.00332442);
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.149921, 0.276825, 0.510253" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.154884, 0.258672, 0.429848" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00237847;
      rise_capacitance : 0.00237859;
      rise_capacitance_range (0.00127989, 0.00240638);
      fall_capacitance : 0.00237836;
      fall_capacitance_range (0.00138902, 0.00240313);
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.109214, 0.0425945, -0.0367678", \
            "0.225499, 0.154296, 0.0690776", \
            "0.412614, 0.331571, 0.241213" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.103256, -0.00751655, -0.155241", \
            "0.233014, 0.121015, -0.0322363", \
            "0.465723, 0.349992, 0.197917" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0873702, -0.0250552, 0.057194", \
            "-0.200444, -0.133118, -0.0506567", \
            "-0.371762, -0.299335, -0.210286" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0615563, 0.0400884, 0.179753", \
            "-0.190421, -0.0847105, 0.0598669", \
            "-0.400359, -0.29473, -0.154623" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00674889;
      rise_capacitance : 0.00696967;
      rise_capacitance_range (0.00574565, 0.0070658);
      fall_capacitance : 0.00652811;
      fall_capacitance_range (0.00507147, 0.00654725);
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.111199, 0.0425945, -0.0367678", \
            "0.217983, 0.148244, 0.0644725", \
            "0.404443, 0.322361, 0.235026" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.109214, -0.0400886, 0.0408529", \
            "-0.215477, -0.14522, -0.059867", \
            "-0.400358, -0.317755, -0.228841" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.141977, 0.338844, 0.637043" \
          );
        }
      }
    }
  }
}
