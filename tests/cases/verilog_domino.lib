/* ============================================================================
   verilog_domino.lib    hand-written domino voter for the Verilog tests
   ============================================================================ */
/* Hand-written test input, not characterised. It holds fuv_dmaj3_1 in the
   shape the characteriser writes, with made-up numbers, the templates of
   lib/fuvote_tt.lib and delay and constraint values that differ from arc
   to arc, so that a value read from the wrong table is seen. */

library (verilog_domino) {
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
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  default_max_transition : 1.3;
  default_max_capacitance : 0.3;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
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
    cell_leakage_power : 167.969;
    leakage_power () {
      when : "!A&!B&!C&!CLK";
      value : 151.2;
    }
    leakage_power () {
      when : "!A&!B&!C&CLK";
      value : 158.4;
    }
    leakage_power () {
      when : "!A&!B&C&!CLK";
      value : 160.1;
    }
    leakage_power () {
      when : "!A&!B&C&CLK";
      value : 183.7;
    }
    leakage_power () {
      when : "!A&B&!C&!CLK";
      value : 166.9;
    }
    leakage_power () {
      when : "!A&B&!C&CLK";
      value : 172.3;
    }
    leakage_power () {
      when : "!A&B&C&!CLK";
      value : 185;
    }
    leakage_power () {
      when : "!A&B&C&CLK";
      value : 204.6;
    }
    leakage_power () {
      when : "A&!B&!C&!CLK";
      value : 149.8;
    }
    leakage_power () {
      when : "A&!B&!C&CLK";
      value : 156;
    }
    leakage_power () {
      when : "A&!B&C&!CLK";
      value : 157.7;
    }
    leakage_power () {
      when : "A&!B&C&CLK";
      value : 171.2;
    }
    leakage_power () {
      when : "A&B&!C&!CLK";
      value : 164.5;
    }
    leakage_power () {
      when : "A&B&!C&CLK";
      value : 169.9;
    }
    leakage_power () {
      when : "A&B&C&!CLK";
      value : 173.8;
    }
    leakage_power () {
      when : "A&B&C&CLK";
      value : 162.4;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00412;
      rise_capacitance : 0.00409;
      fall_capacitance : 0.00415;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.06, 0.04, -0.01", \
            "0.12, 0.1, 0.05", \
            "0.31, 0.29, 0.24" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.03, 0.06, 0.13", \
            "0.01, 0.03, 0.1", \
            "-0.05, -0.03, 0.04" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00431;
      rise_capacitance : 0.00428;
      fall_capacitance : 0.00434;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.065, 0.042, -0.008", \
            "0.128, 0.105, 0.055", \
            "0.32, 0.297, 0.247" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.02, 0.01, 0.08", \
            "-0.04, -0.01, 0.06", \
            "-0.1, -0.07, 0" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00398;
      rise_capacitance : 0.00396;
      fall_capacitance : 0.00401;
      max_transition : 1.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.055, 0.036, -0.014", \
            "0.115, 0.096, 0.046", \
            "0.3, 0.281, 0.231" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04, 0.07, 0.14", \
            "0.02, 0.04, 0.11", \
            "-0.04, -0.02, 0.05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00614;
      rise_capacitance : 0.00622;
      fall_capacitance : 0.00606;
      max_transition : 1.3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK&((A&B)|(B&C)|(C&A))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664141, 0.135274, 0.18323, 0.262542, 0.395343, 0.616678, 0.98557", \
            "0.084982, 0.154637, 0.203147, 0.283375, 0.41771, 0.641601, 1.01475", \
            "0.101577, 0.171943, 0.220948, 0.301995, 0.437701, 0.663877, 1.04084", \
            "0.134897, 0.20669, 0.256689, 0.339379, 0.477837, 0.708601, 1.09321", \
            "0.201664, 0.276317, 0.328308, 0.414292, 0.558266, 0.798222, 1.19815", \
            "0.267959, 0.345452, 0.39942, 0.488676, 0.638126, 0.88721, 1.30235", \
            "0.343003, 0.42371, 0.479917, 0.572874, 0.728524, 0.98794, 1.4203" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228412, 0.112916, 0.175647, 0.279394, 0.45311, 0.742636, 1.22518", \
            "0.0273548, 0.117662, 0.180555, 0.28457, 0.458735, 0.74901, 1.2328", \
            "0.0313889, 0.121905, 0.184942, 0.289197, 0.463763, 0.754706, 1.23961", \
            "0.0394883, 0.130422, 0.19375, 0.298486, 0.473858, 0.766144, 1.25329", \
            "0.0557185, 0.147489, 0.211401, 0.3171, 0.494086, 0.789063, 1.28069", \
            "0.071834, 0.164436, 0.228926, 0.335583, 0.514172, 0.81182, 1.3079", \
            "0.090076, 0.183618, 0.248764, 0.356505, 0.536908, 0.83758, 1.3387" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0527436, 0.102328, 0.13686, 0.193971, 0.289599, 0.448978, 0.71461", \
            "0.0686226, 0.118906, 0.153924, 0.211839, 0.308814, 0.470437, 0.739811", \
            "0.0828146, 0.133722, 0.169175, 0.227809, 0.325987, 0.489617, 0.762334", \
            "0.111309, 0.163469, 0.199795, 0.259872, 0.360467, 0.528125, 0.807555", \
            "0.168407, 0.223078, 0.261153, 0.324123, 0.429561, 0.60529, 0.898173", \
            "0.225102, 0.282267, 0.322078, 0.38792, 0.498166, 0.68191, 0.98815", \
            "0.289278, 0.349265, 0.391042, 0.460134, 0.575824, 0.76864, 1.09" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194409, 0.0850931, 0.130815, 0.206432, 0.333047, 0.544072, 0.89578", \
            "0.0229993, 0.088826, 0.13467, 0.210488, 0.33744, 0.549026, 0.901669", \
            "0.0261797, 0.0921624, 0.138115, 0.214113, 0.341365, 0.553453, 0.906932", \
            "0.032565, 0.0988611, 0.145032, 0.22139, 0.349247, 0.562342, 0.917499", \
            "0.0453605, 0.112284, 0.158892, 0.235974, 0.365041, 0.580154, 0.938674", \
            "0.0580655, 0.125613, 0.172655, 0.250454, 0.380724, 0.59784, 0.9597", \
            "0.072447, 0.1407, 0.188233, 0.266846, 0.398476, 0.61786, 0.9835" \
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
            "0.0768144, 0.145233, 0.192882, 0.271685, 0.403635, 0.623552, 0.99008", \
            "0.102486, 0.171758, 0.220001, 0.299788, 0.433384, 0.656044, 1.02714", \
            "0.125431, 0.195466, 0.24424, 0.324905, 0.459972, 0.685085, 1.06027", \
            "0.171497, 0.243064, 0.292905, 0.375334, 0.513355, 0.743391, 1.12678", \
            "0.263809, 0.338444, 0.390423, 0.476387, 0.620328, 0.860228, 1.26006", \
            "0.355468, 0.433151, 0.487252, 0.576726, 0.726544, 0.97624, 1.3924", \
            "0.459222, 0.540355, 0.596858, 0.690306, 0.846776, 1.10756, 1.5422" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236613, 0.113514, 0.176091, 0.279582, 0.45287, 0.741684, 1.22304", \
            "0.0284356, 0.118541, 0.181293, 0.285075, 0.458849, 0.748473, 1.23118", \
            "0.0327026, 0.123033, 0.185942, 0.289984, 0.464193, 0.754542, 1.23846", \
            "0.0412698, 0.132053, 0.195277, 0.29984, 0.474922, 0.766725, 1.25306", \
            "0.0584373, 0.150127, 0.213983, 0.31959, 0.496421, 0.791139, 1.28234", \
            "0.0754835, 0.168074, 0.232556, 0.339201, 0.517768, 0.81538, 1.3114", \
            "0.094779, 0.188389, 0.253581, 0.361399, 0.541932, 0.84282, 1.3443" \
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
            "0.0802545, 0.148899, 0.196705, 0.27577, 0.408156, 0.6288, 0.99654", \
            "0.107053, 0.176571, 0.224985, 0.305054, 0.439124, 0.662574, 1.03499", \
            "0.131004, 0.201302, 0.25026, 0.331228, 0.466802, 0.69276, 1.06936", \
            "0.179093, 0.250957, 0.301006, 0.383778, 0.522373, 0.753366, 1.13835", \
            "0.275456, 0.350459, 0.402693, 0.489081, 0.63373, 0.874812, 1.27662", \
            "0.371138, 0.449257, 0.503663, 0.59364, 0.7443, 0.9954, 1.4139", \
            "0.479445, 0.561093, 0.617955, 0.711996, 0.86946, 1.1319, 1.5693" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238713, 0.113724, 0.176301, 0.279792, 0.45308, 0.741894, 1.22325", \
            "0.0287322, 0.118837, 0.181589, 0.285371, 0.459146, 0.74877, 1.23148", \
            "0.0330766, 0.123407, 0.186316, 0.290358, 0.464567, 0.754916, 1.23883", \
            "0.0417992, 0.132582, 0.195806, 0.300369, 0.475451, 0.767254, 1.25359", \
            "0.0592781, 0.150968, 0.214824, 0.320431, 0.497262, 0.79198, 1.28318", \
            "0.0766335, 0.169224, 0.233706, 0.340351, 0.518918, 0.81653, 1.31255", \
            "0.096279, 0.189889, 0.255081, 0.362899, 0.543432, 0.84432, 1.3458" \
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
            "0.0738243, 0.142017, 0.189508, 0.268051, 0.399564, 0.618754, 0.98407", \
            "0.0988023, 0.167829, 0.215901, 0.295404, 0.428527, 0.650398, 1.02018", \
            "0.121127, 0.190899, 0.23949, 0.319852, 0.454413, 0.67868, 1.05246", \
            "0.165949, 0.237218, 0.286851, 0.368938, 0.506385, 0.735463, 1.11726", \
            "0.255766, 0.330034, 0.381757, 0.467298, 0.610529, 0.849248, 1.24711", \
            "0.344948, 0.422195, 0.475991, 0.564963, 0.713938, 0.96223, 1.37605", \
            "0.445899, 0.526517, 0.582661, 0.675515, 0.830992, 1.09012, 1.522" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233412, 0.112968, 0.175387, 0.278618, 0.45147, 0.739556, 1.2197", \
            "0.028028, 0.117888, 0.180468, 0.283968, 0.457268, 0.746103, 1.22749", \
            "0.0322169, 0.122285, 0.18501, 0.288749, 0.462451, 0.751954, 1.23446", \
            "0.0406271, 0.131113, 0.194129, 0.298349, 0.472857, 0.763703, 1.24845", \
            "0.0574801, 0.148803, 0.212402, 0.317586, 0.493708, 0.787244, 1.27647", \
            "0.074214, 0.166368, 0.230546, 0.336687, 0.514412, 0.81062, 1.3043", \
            "0.093156, 0.18625, 0.251084, 0.358309, 0.537848, 0.83708, 1.3358" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0061303, 0.00615727, 0.00617606, 0.00620712, 0.00625913, 0.00634582, 0.0064903", \
            "0.00620914, 0.00623689, 0.00625621, 0.00628817, 0.00634168, 0.00643086, 0.0065795", \
            "0.00627961, 0.00630805, 0.00632785, 0.00636061, 0.00641546, 0.00650687, 0.00665922", \
            "0.00642109, 0.00645092, 0.00647169, 0.00650605, 0.00656358, 0.00665947, 0.00681928", \
            "0.00670458, 0.00673721, 0.00675992, 0.0067975, 0.00686041, 0.00696527, 0.00714002", \
            "0.00698608, 0.00702147, 0.00704612, 0.00708688, 0.00715514, 0.0072689, 0.0074585", \
            "0.00730472, 0.00734325, 0.00737008, 0.00741446, 0.00748876, 0.0076126, 0.007819" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0054893, 0.00551177, 0.00552742, 0.00555329, 0.00559662, 0.00566884, 0.0057892", \
            "0.00556121, 0.00558426, 0.00560031, 0.00562686, 0.00567131, 0.00574539, 0.00586887", \
            "0.00562547, 0.00564904, 0.00566546, 0.0056926, 0.00573806, 0.00581382, 0.00594008", \
            "0.0057545, 0.00577911, 0.00579626, 0.00582461, 0.00587207, 0.00595119, 0.00608305", \
            "0.00601306, 0.00603976, 0.00605836, 0.00608912, 0.00614063, 0.00622647, 0.00636954", \
            "0.00626978, 0.00629857, 0.00631861, 0.00635177, 0.00640728, 0.0064998, 0.006654", \
            "0.00656039, 0.00659153, 0.00661321, 0.00664907, 0.00670912, 0.0068092, 0.006976" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0027169, 0.00272815, 0.00273598, 0.00274893, 0.00277062, 0.00280676, 0.002867", \
            "0.00277234, 0.00278398, 0.00279208, 0.00280548, 0.00282791, 0.0028653, 0.00292762", \
            "0.00282189, 0.00283387, 0.00284222, 0.00285602, 0.00287912, 0.00291762, 0.0029818", \
            "0.00292138, 0.00293406, 0.00294289, 0.00295749, 0.00298193, 0.00302267, 0.00309058", \
            "0.00312074, 0.00313481, 0.00314461, 0.00316082, 0.00318795, 0.00323318, 0.00330856", \
            "0.00331869, 0.00333415, 0.00334491, 0.00336271, 0.00339252, 0.0034422, 0.003525", \
            "0.00354276, 0.00355978, 0.00357164, 0.00359125, 0.00362408, 0.0036788, 0.00377" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0028471, 0.00285835, 0.00286618, 0.00287913, 0.00290082, 0.00293696, 0.0029972", \
            "0.00290428, 0.00291591, 0.00292401, 0.00293741, 0.00295984, 0.00299723, 0.00305955", \
            "0.00295537, 0.00296735, 0.0029757, 0.0029895, 0.0030126, 0.0030511, 0.00311528", \
            "0.00305797, 0.00307065, 0.00307947, 0.00309407, 0.00311852, 0.00315926, 0.00322717", \
            "0.00326356, 0.00327763, 0.00328743, 0.00330363, 0.00333077, 0.003376, 0.00345138", \
            "0.00346769, 0.00348315, 0.00349391, 0.00351171, 0.00354152, 0.0035912, 0.003674", \
            "0.00369876, 0.00371578, 0.00372764, 0.00374725, 0.00378008, 0.0038348, 0.003926" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0025966, 0.00260785, 0.00261568, 0.00262863, 0.00265032, 0.00268646, 0.0027467", \
            "0.00264945, 0.00266108, 0.00266918, 0.00268258, 0.00270501, 0.0027424, 0.00280472", \
            "0.00269667, 0.00270865, 0.002717, 0.0027308, 0.0027539, 0.0027924, 0.00285658", \
            "0.0027915, 0.00280418, 0.002813, 0.0028276, 0.00285205, 0.00289279, 0.0029607", \
            "0.00298152, 0.00299559, 0.00300539, 0.00302159, 0.00304873, 0.00309396, 0.00316934", \
            "0.00317019, 0.00318565, 0.00319641, 0.00321421, 0.00324402, 0.0032937, 0.0033765", \
            "0.00338376, 0.00340078, 0.00341264, 0.00343225, 0.00346508, 0.0035198, 0.003611" \
          );
        }
      }
    }
  }
}
