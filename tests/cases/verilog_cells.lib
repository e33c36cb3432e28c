/* ============================================================================
   verilog_cells.lib    small Liberty for the Verilog writer tests
   ============================================================================ */

library (verilog_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.05");
  }
  cell (fuv_inv_2) {
    area : 15.12;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.11", "0.03, 0.15");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.10");
        }
      }
    }
  }
  cell (fuv_x) {
    area : 15.12;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.02, 0.12", "0.04, 0.16");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.05", "0.03, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.01, 0.11", "0.03, 0.15");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.10");
        }
      }
    }
  }
  cell (fuv_y) {
    area : 15.12;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.01, 0.11", "0.03, 0.15");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.10");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.02, 0.12", "0.04, 0.16");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.05", "0.03, 0.09");
        }
      }
    }
  }
  cell (fuv_far) {
    area : 15.12;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.01, 0.11", "0.03, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.06", "0.04, 0.10");
        }
      }
    }
  }
}
