/* yardcells_ss_1p08V_125C: written by yardcells.liberty from the ngspice runs of yardcells.char on the extracted cells; do not edit */
library (yardcells_ss_1p08V_125C) {
  delay_model : table_lookup ;
  capacitive_load_unit (1,pf);
  current_unit : "1uA" ;
  leakage_power_unit : "1pW" ;
  pulling_resistance_unit : "1kohm" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 125 ;
  nom_voltage : 1.08 ;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (yardcells_ss_1p08V_125C) {
    process : 1 ;
    temperature : 125 ;
    voltage : 1.08 ;
  }
  default_operating_conditions : yardcells_ss_1p08V_125C ;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_7) {
    variable_1 : input_net_transition ;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition ;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time ;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  cell (ya_cinv2_x1) {
    area : 7.2576 ;
    cell_leakage_power : 248.724 ;
    leakage_power () {
      when : "!A & !B" ;
      value : 42.0573 ;
    }
    leakage_power () {
      when : "!A & B" ;
      value : 119.031 ;
    }
    leakage_power () {
      when : "A & !B" ;
      value : 131.861 ;
    }
    leakage_power () {
      when : "A & B" ;
      value : 248.724 ;
    }
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00253984 ;
      rise_capacitance : 0.00253258 ;
      fall_capacitance : 0.00253984 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!B" ;
        rise_power (scalar) {
          values ("-0.00110977");
        }
      }
      internal_power () {
        when : "B" ;
        fall_power (scalar) {
          values ("0.00131551");
        }
      }
    }
    pin (B) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00315894 ;
      rise_capacitance : 0.00315894 ;
      fall_capacitance : 0.00315242 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!A" ;
        rise_power (scalar) {
          values ("-0.00131635");
        }
      }
      internal_power () {
        when : "A" ;
        fall_power (scalar) {
          values ("0.000469734");
        }
      }
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!A" ;
      three_state : "A ^ B" ;
      capacitance : 0.00326169 ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398099, 0.190998, 0.296295, 0.470423, 0.761954, 1.24779, 2.05744", \
            "0.0718086, 0.223889, 0.329145, 0.503215, 0.794678, 1.28044, 2.09003", \
            "0.0944013, 0.254522, 0.35981, 0.533896, 0.825362, 1.31112, 2.12069", \
            "0.125853, 0.315477, 0.420962, 0.595163, 0.886693, 1.37248, 2.18207", \
            "0.161293, 0.428469, 0.542566, 0.717356, 1.00922, 1.4952, 2.30489", \
            "0.181528, 0.596473, 0.751141, 0.956251, 1.25279, 1.73966, 2.54985", \
            "0.131993, 0.814782, 1.04774, 1.33623, 1.71182, 2.22556, 3.03807" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029088, 0.228893, 0.368103, 0.598305, 0.983733, 1.62606, 2.69655", \
            "0.03397, 0.228738, 0.367902, 0.598077, 0.983466, 1.62578, 2.69629", \
            "0.045365, 0.228725, 0.367882, 0.598043, 0.983434, 1.62573, 2.69623", \
            "0.067662, 0.236893, 0.368942, 0.598018, 0.9834, 1.6257, 2.69618", \
            "0.110366, 0.281101, 0.394768, 0.60521, 0.98338, 1.62566, 2.69614", \
            "0.18936, 0.39594, 0.50023, 0.67501, 1.01192, 1.62715, 2.69611", \
            "0.33448, 0.6127, 0.73014, 0.90487, 1.18505, 1.71718, 2.71237" \
          );
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : three_state_enable ;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049286, 0.251515, 0.392351, 0.625259, 1.01522, 1.6651, 2.74816", \
            "0.0802205, 0.282609, 0.423406, 0.65626, 1.04615, 1.69596, 2.77895", \
            "0.101595, 0.309952, 0.450769, 0.68363, 1.07352, 1.72332, 2.8063", \
            "0.130347, 0.363797, 0.50478, 0.737736, 1.12768, 1.7775, 2.86049", \
            "0.159763, 0.467118, 0.611842, 0.84533, 1.23557, 1.88556, 2.96865", \
            "0.166275, 0.62149, 0.804966, 1.05802, 1.44981, 2.10063, 3.18418", \
            "0.0866819, 0.812732, 1.07412, 1.41017, 1.86624, 2.52778, 3.61351" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040852, 0.319309, 0.513126, 0.833646, 1.37028, 2.26458, 3.75501", \
            "0.04446, 0.319155, 0.512916, 0.83338, 1.36997, 2.26426, 3.75471", \
            "0.055397, 0.319124, 0.512895, 0.833346, 1.36992, 2.26419, 3.75462", \
            "0.077464, 0.323617, 0.512895, 0.83332, 1.36988, 2.26414, 3.75456", \
            "0.120417, 0.359623, 0.53072, 0.83582, 1.36985, 2.2641, 3.75451", \
            "0.20003, 0.47116, 0.62155, 0.88959, 1.38505, 2.26408, 3.75447", \
            "0.34603, 0.68803, 0.85099, 1.10156, 1.52612, 2.32255, 3.75763" \
          );
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : three_state_disable ;
        cell_fall (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0953623, 0.0762605, 0.0546953, 0.0358901, 0.00223247, -0.0698836, -0.222718" \
          );
        }
        fall_transition (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186" \
          );
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : three_state_disable ;
        cell_rise (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0839021, 0.0591988, 0.0400437, 0.0197127, -0.0185257, -0.0994905, -0.269334" \
          );
        }
        rise_transition (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186" \
          );
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00384712, 0.00386279, 0.0038591, 0.0038758, 0.00387463, 0.00387086, 0.00386785", \
            "0.00387855, 0.00388341, 0.00387875, 0.00382159, 0.00388598, 0.00388081, 0.00388124", \
            "0.00388174, 0.00388135, 0.00387734, 0.00382536, 0.00388192, 0.00387601, 0.00386923", \
            "0.00387844, 0.00387972, 0.00387701, 0.00383475, 0.00387894, 0.00387474, 0.00386268", \
            "0.00387699, 0.00387851, 0.00387763, 0.00385028, 0.00387756, 0.00387416, 0.00386891", \
            "0.00387609, 0.00387782, 0.00387813, 0.0038673, 0.00387963, 0.00387467, 0.00386656", \
            "0.00387566, 0.00387687, 0.00387772, 0.00387693, 0.00384124, 0.00388056, 0.0038703" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000231951, -0.000239956, -0.000240816, -0.000241693, -0.000242738, -0.000244077, -0.000245805", \
            "-0.000303532, -0.000300352, -0.000300068, -0.000299754, -0.000299472, -0.000299353, -0.000299557", \
            "-0.000313977, -0.0003146, -0.000314374, -0.000314087, -0.000313778, -0.000313547, -0.000313543", \
            "-0.00032678, -0.000327447, -0.000327329, -0.000327127, -0.000326866, -0.000326622, -0.000326517", \
            "-0.000336193, -0.000338578, -0.000338658, -0.000338609, -0.000338462, -0.000338279, -0.000338165", \
            "-0.000344145, -0.000347855, -0.000348335, -0.000348583, -0.000348648, -0.000348609, -0.000348568", \
            "-0.000352852, -0.000355206, -0.000356269, -0.000357064, -0.000357548, -0.000357796, -0.000357941" \
          );
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0423799, 0.195133, 0.300506, 0.474677, 0.766231, 1.25208, 2.06174", \
            "0.0758379, 0.228495, 0.333845, 0.507976, 0.799477, 1.28526, 2.09486", \
            "0.0998453, 0.260738, 0.366006, 0.540086, 0.831547, 1.3173, 2.12687", \
            "0.131786, 0.325509, 0.430491, 0.604382, 0.89572, 1.38139, 2.19091", \
            "0.16604, 0.447492, 0.560254, 0.733479, 1.02438, 1.50977, 2.3191", \
            "0.182619, 0.61741, 0.782124, 0.990769, 1.28246, 1.76682, 2.5755", \
            "0.12643, 0.820067, 1.07261, 1.38439, 1.77654, 2.28372, 3.08998" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029222, 0.228904, 0.368105, 0.598305, 0.98373, 1.62604, 2.69654", \
            "0.034243, 0.228755, 0.367913, 0.598077, 0.983467, 1.62578, 2.69628", \
            "0.047547, 0.228737, 0.367892, 0.598044, 0.983428, 1.62572, 2.69622", \
            "0.0705, 0.237986, 0.368576, 0.598018, 0.983391, 1.62568, 2.69617", \
            "0.111439, 0.294749, 0.401332, 0.60593, 0.98336, 1.62566, 2.69612", \
            "0.18388, 0.43942, 0.53891, 0.69752, 1.01871, 1.62649, 2.69608", \
            "0.31321, 0.69213, 0.82436, 0.99782, 1.24818, 1.74411, 2.71387" \
          );
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : three_state_enable ;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0531801, 0.257457, 0.398402, 0.631377, 1.02137, 1.67128, 2.75436", \
            "0.0852832, 0.288821, 0.429738, 0.662669, 1.05261, 1.70245, 2.78547", \
            "0.1102, 0.319225, 0.460079, 0.692967, 1.08288, 1.73269, 2.81568", \
            "0.141526, 0.380198, 0.520852, 0.753605, 1.14342, 1.79317, 2.87611", \
            "0.172002, 0.50096, 0.642836, 0.875188, 1.26471, 1.91426, 2.99707", \
            "0.177599, 0.675907, 0.869454, 1.11881, 1.50758, 2.15649, 3.23886", \
            "0.0947399, 0.873977, 1.16498, 1.52872, 1.99197, 2.64245, 3.72344" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041333, 0.319378, 0.513179, 0.833688, 1.3703, 2.2646, 3.75503", \
            "0.044216, 0.319181, 0.512948, 0.83341, 1.36999, 2.26428, 3.75472", \
            "0.058579, 0.319144, 0.512912, 0.833365, 1.36994, 2.26421, 3.75464", \
            "0.082798, 0.323133, 0.512875, 0.833323, 1.36989, 2.26415, 3.75457", \
            "0.126042, 0.370259, 0.53332, 0.83459, 1.36985, 2.2641, 3.75451", \
            "0.20151, 0.5186, 0.65471, 0.90388, 1.38472, 2.26405, 3.75446", \
            "0.33451, 0.78628, 0.95761, 1.18966, 1.57371, 2.33213, 3.75487" \
          );
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : positive_unate ;
        timing_type : three_state_disable ;
        cell_fall (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.09671, 0.0832177, 0.0540618, 0.0250907, -0.022844, -0.120681, -0.322493" \
          );
        }
        fall_transition (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186" \
          );
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : three_state_disable ;
        cell_rise (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0835544, 0.0667845, 0.0394633, 0.0118341, -0.0359242, -0.133359, -0.333792" \
          );
        }
        rise_transition (delay_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186" \
          );
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00370567, 0.00375975, 0.003758, 0.0037763, 0.00377687, 0.00377332, 0.00376992", \
            "0.00376953, 0.00381828, 0.00381826, 0.00383285, 0.00383141, 0.00382775, 0.00382155", \
            "0.00380771, 0.00383674, 0.00383629, 0.00378561, 0.00384717, 0.00384139, 0.00384112", \
            "0.00386081, 0.00386049, 0.00385821, 0.00381444, 0.00386243, 0.00385568, 0.0038516", \
            "0.00392524, 0.00389309, 0.00388702, 0.00385329, 0.00388237, 0.00387309, 0.00387129", \
            "0.00399027, 0.00393646, 0.0039251, 0.00390196, 0.00390856, 0.00389649, 0.00388316", \
            "0.00405139, 0.00398756, 0.00397178, 0.00395414, 0.00389415, 0.00392722, 0.00391321" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000493117, 0.000562641, 0.00056574, 0.000567403, 0.000568006, 0.000567734, 0.000566699", \
            "0.000561592, 0.000599939, 0.000603526, 0.000606007, 0.000607684, 0.000608691, 0.000609064", \
            "0.000593803, 0.000611678, 0.000614198, 0.00061604, 0.000617366, 0.000618245, 0.000618672", \
            "0.00062506, 0.000626547, 0.000626895, 0.000627188, 0.000627462, 0.000627695, 0.000627798", \
            "0.000658119, 0.000645624, 0.000643037, 0.000640826, 0.000639098, 0.00063787, 0.000637006", \
            "0.000689116, 0.000668541, 0.000663245, 0.000658245, 0.000653834, 0.00065026, 0.000647543", \
            "0.000717216, 0.00069365, 0.00068666, 0.000679521, 0.000672589, 0.000666326, 0.000661027" \
          );
        }
      }
    }
  }
  cell (ya_acff_x1) {
    area : 63.504 ;
    ff (IQ,IQN) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    cell_leakage_power : 1969.32 ;
    leakage_power () {
      when : "!CK & !D & !Q" ;
      value : 1699.27 ;
    }
    leakage_power () {
      when : "!CK & !D & Q" ;
      value : 1503.07 ;
    }
    leakage_power () {
      when : "!CK & D & !Q" ;
      value : 1753.46 ;
    }
    leakage_power () {
      when : "!CK & D & Q" ;
      value : 1263.49 ;
    }
    leakage_power () {
      when : "CK & !D & !Q" ;
      value : 1699.83 ;
    }
    leakage_power () {
      when : "CK & !D & Q" ;
      value : 1719.02 ;
    }
    leakage_power () {
      when : "CK & D & !Q" ;
      value : 1969.32 ;
    }
    leakage_power () {
      when : "CK & D & Q" ;
      value : 1264.06 ;
    }
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (CK) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      clock : true ;
      capacitance : 0.00503663 ;
      rise_capacitance : 0.00486213 ;
      fall_capacitance : 0.00503663 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.15853, 0.49453, 2.29447" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.36235, 0.50805, 1.28705" \
          );
        }
      }
      internal_power () {
        when : "!D & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00234481, -0.00234062, -0.00234014" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00233768, 0.00234077, 0.00234123" \
          );
        }
      }
      internal_power () {
        when : "!D & Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0183106, 0.0177269, 0.0196818" \
          );
        }
      }
      internal_power () {
        when : "D & !Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0184672, 0.0176351, 0.0194965" \
          );
        }
      }
      internal_power () {
        when : "D & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00284067, -0.0028394, -0.00283931" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00283655, 0.00283937, 0.00283946" \
          );
        }
      }
    }
    pin (D) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00271254 ;
      rise_capacitance : 0.00271222 ;
      fall_capacitance : 0.00271254 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.47783, 0.49774, 1.07174", \
            "0.64302, 0.66293, 1.21793", \
            "1.70633, 1.72466, 1.99866" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.45182, 0.47471, 1.10171", \
            "0.58536, 0.60825, 1.23325", \
            "1.16839, 1.16554, 1.73354" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.07567, 0.22986, 1.19517", \
            "-0.02172, 0.13659, 1.1019", \
            "-0.36655, -0.08549, 0.92537" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.01607, 0.16583, 1.15783", \
            "-0.10304, 0.04672, 1.03772", \
            "-0.34571, -0.19676, 0.77899" \
          );
        }
      }
      internal_power () {
        when : "!CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0234304, 0.0252959, 0.0466045" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0257952, 0.0259243, 0.0355363" \
          );
        }
      }
      internal_power () {
        when : "!CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0235307, 0.0253962, 0.0467278" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0258152, 0.0259547, 0.0356039" \
          );
        }
      }
      internal_power () {
        when : "CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00592828, 0.00565059, 0.0077092" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0101205, 0.00983199, 0.0118802" \
          );
        }
      }
      internal_power () {
        when : "CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00598751, 0.00570348, 0.00775812" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.010095, 0.00980634, 0.0118771" \
          );
        }
      }
    }
    pin (Q) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "IQ" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "CK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.185125, 0.315304, 0.383604, 0.494954, 0.681227, 0.991715, 1.50901", \
            "0.22121, 0.35123, 0.419525, 0.530887, 0.717181, 1.02769, 1.54504", \
            "0.261531, 0.39125, 0.459534, 0.570909, 0.757233, 1.06778, 1.58518", \
            "0.346716, 0.475758, 0.544019, 0.655403, 0.841771, 1.15237, 1.66988", \
            "0.51652, 0.646905, 0.715141, 0.826441, 1.01278, 1.32341, 1.84101", \
            "0.820564, 0.95949, 1.02779, 1.13886, 1.32495, 1.63545, 2.15306", \
            "1.36963, 1.51986, 1.58777, 1.69837, 1.88432, 2.19487, 2.71235" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05344, 0.17138, 0.26066, 0.41615, 0.68176, 1.12632, 1.86749", \
            "0.0533, 0.1714, 0.26068, 0.41617, 0.68177, 1.12632, 1.86749", \
            "0.05295, 0.17142, 0.26071, 0.41617, 0.68176, 1.12632, 1.86749", \
            "0.05209, 0.17147, 0.26075, 0.41618, 0.68177, 1.12631, 1.86749", \
            "0.05638, 0.17269, 0.26135, 0.41635, 0.68179, 1.12631, 1.86749", \
            "0.06891, 0.17773, 0.26379, 0.41716, 0.68195, 1.12631, 1.86749", \
            "0.08482, 0.1838, 0.2663, 0.41804, 0.68264, 1.1269, 1.86778" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.253537, 0.380145, 0.442432, 0.539599, 0.698961, 0.963288, 1.4033", \
            "0.291475, 0.418084, 0.480366, 0.577528, 0.736894, 1.00122, 1.44124", \
            "0.334235, 0.460754, 0.523027, 0.620193, 0.779564, 1.0439, 1.48393", \
            "0.422832, 0.549101, 0.611353, 0.708522, 0.867911, 1.13227, 1.57232", \
            "0.597902, 0.723831, 0.786061, 0.883234, 1.04265, 1.30705, 1.74713", \
            "0.90577, 1.03112, 1.09318, 1.1903, 1.34972, 1.61414, 2.05425", \
            "1.45253, 1.5781, 1.64019, 1.73716, 1.89626, 2.16024, 2.60036" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05888, 0.1578, 0.22752, 0.3481, 0.5566, 0.9093, 1.4996", \
            "0.05874, 0.15778, 0.2275, 0.3481, 0.5566, 0.9092, 1.4997", \
            "0.05859, 0.15775, 0.22753, 0.3481, 0.5566, 0.9093, 1.4997", \
            "0.05815, 0.15771, 0.2275, 0.3481, 0.5565, 0.9093, 1.4997", \
            "0.0576, 0.1576, 0.2274, 0.348, 0.5566, 0.9093, 1.4997", \
            "0.0573, 0.1572, 0.2272, 0.3479, 0.5565, 0.9093, 1.4996", \
            "0.0577, 0.1575, 0.2271, 0.3475, 0.5556, 0.9085, 1.4992" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00974556, 0.00995036, 0.0100111, 0.010058, 0.0100905, 0.0101112, 0.0101269", \
            "0.0101119, 0.010298, 0.0103582, 0.0104078, 0.0104446, 0.0104685, 0.0104917", \
            "0.0109959, 0.0111601, 0.011218, 0.0112703, 0.0113117, 0.011341, 0.0113739", \
            "0.0130902, 0.0132116, 0.0132647, 0.0133189, 0.0133677, 0.0134056, 0.0134537", \
            "0.0173141, 0.017351, 0.0173922, 0.0174406, 0.0174916, 0.017537, 0.0176024", \
            "0.0249865, 0.0248843, 0.0249053, 0.0249386, 0.0249811, 0.0250266, 0.0251038", \
            "0.0387973, 0.038508, 0.0385013, 0.0385114, 0.0385347, 0.0385704, 0.0386455" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00953634, 0.0096232, 0.00968076, 0.00970067, 0.00974031, 0.009768, 0.0097861", \
            "0.0100827, 0.0101698, 0.0102266, 0.0102833, 0.0103231, 0.0103453, 0.0103638", \
            "0.0110951, 0.011188, 0.0112436, 0.0112978, 0.0113353, 0.0113648, 0.0113845", \
            "0.0132511, 0.0133385, 0.0133912, 0.0134437, 0.0134871, 0.0135181, 0.0135427", \
            "0.0173446, 0.0174174, 0.0174644, 0.0175145, 0.0175617, 0.0175999, 0.0176271", \
            "0.0246365, 0.0246876, 0.0247303, 0.0247761, 0.0248229, 0.0248638, 0.0248972", \
            "0.0378256, 0.0378585, 0.0378952, 0.0379372, 0.0379804, 0.0380213, 0.0380574" \
          );
        }
      }
    }
  }
}
