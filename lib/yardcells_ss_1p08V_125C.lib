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
    area : 65.3184 ;
    ff (IQ,IQN) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    cell_leakage_power : 1969.4 ;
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
      value : 1753.53 ;
    }
    leakage_power () {
      when : "!CK & D & Q" ;
      value : 1263.57 ;
    }
    leakage_power () {
      when : "CK & !D & !Q" ;
      value : 1699.84 ;
    }
    leakage_power () {
      when : "CK & !D & Q" ;
      value : 1719.03 ;
    }
    leakage_power () {
      when : "CK & D & !Q" ;
      value : 1969.4 ;
    }
    leakage_power () {
      when : "CK & D & Q" ;
      value : 1264.14 ;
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
      capacitance : 0.00507053 ;
      rise_capacitance : 0.00488326 ;
      fall_capacitance : 0.00507053 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.15925, 0.4964, 2.29788" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.36217, 0.50793, 1.28593" \
          );
        }
      }
      internal_power () {
        when : "!D & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00233099, -0.00232666, -0.00232623" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00232369, 0.00232676, 0.00232718" \
          );
        }
      }
      internal_power () {
        when : "!D & Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0182822, 0.0177051, 0.0196639" \
          );
        }
      }
      internal_power () {
        when : "D & !Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0186036, 0.0177456, 0.0195889" \
          );
        }
      }
      internal_power () {
        when : "D & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00283596, -0.00283493, -0.00283488" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00283218, 0.00283488, 0.00283491" \
          );
        }
      }
    }
    pin (D) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00270653 ;
      rise_capacitance : 0.00270627 ;
      fall_capacitance : 0.00270653 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.48494, 0.50485, 1.08085", \
            "0.64963, 0.66979, 1.22679", \
            "1.71587, 1.73432, 2.01332" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.45429, 0.47712, 1.10312", \
            "0.58803, 0.61086, 1.23486", \
            "1.17409, 1.17153, 1.73853" \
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
            "0.07597, 0.22978, 1.19519", \
            "-0.02189, 0.13605, 1.10146", \
            "-0.36586, -0.08771, 0.92308" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.01508, 0.16463, 1.15723", \
            "-0.10475, 0.0448, 1.0364", \
            "-0.35346, -0.20425, 0.77241" \
          );
        }
      }
      internal_power () {
        when : "!CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0241652, 0.0260024, 0.0473483" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0260388, 0.0261456, 0.0357275" \
          );
        }
      }
      internal_power () {
        when : "!CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0242602, 0.0260974, 0.0474655" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0260545, 0.0261713, 0.0357897" \
          );
        }
      }
      internal_power () {
        when : "CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00640372, 0.00611466, 0.00814316" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0103505, 0.0100538, 0.0120705" \
          );
        }
      }
      internal_power () {
        when : "CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0064677, 0.0061727, 0.00819774" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0103311, 0.0100337, 0.0120745" \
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
            "0.187326, 0.317508, 0.385823, 0.497174, 0.68345, 0.993942, 1.51129", \
            "0.223298, 0.353317, 0.421624, 0.532987, 0.719287, 1.0298, 1.54719", \
            "0.2635, 0.393243, 0.461534, 0.572912, 0.759241, 1.06978, 1.58722", \
            "0.348535, 0.477629, 0.545897, 0.657283, 0.843656, 1.15426, 1.67178", \
            "0.518488, 0.648825, 0.717064, 0.828372, 1.01471, 1.32534, 1.84295", \
            "0.822949, 0.96188, 1.03019, 1.14127, 1.32736, 1.63786, 2.15547", \
            "1.37268, 1.52292, 1.59085, 1.70146, 1.88741, 2.19796, 2.71544" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05386, 0.1717, 0.26097, 0.41642, 0.68202, 1.12656, 1.86773", \
            "0.05377, 0.17173, 0.26098, 0.41641, 0.68202, 1.12657, 1.86774", \
            "0.05347, 0.17176, 0.26099, 0.41642, 0.68202, 1.12656, 1.86774", \
            "0.05261, 0.17182, 0.26104, 0.41644, 0.68202, 1.12656, 1.86774", \
            "0.0568, 0.17299, 0.26162, 0.4166, 0.68204, 1.12657, 1.86774", \
            "0.06931, 0.17805, 0.26406, 0.41743, 0.6822, 1.12656, 1.86773", \
            "0.08528, 0.18421, 0.26665, 0.41831, 0.68289, 1.12715, 1.86803" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.255447, 0.382381, 0.444779, 0.542016, 0.701407, 0.965741, 1.40576", \
            "0.293272, 0.420177, 0.482567, 0.579804, 0.739195, 1.00353, 1.44355", \
            "0.335967, 0.462798, 0.52518, 0.622415, 0.781815, 1.04616, 1.48619", \
            "0.424508, 0.551103, 0.613465, 0.710704, 0.87012, 1.13449, 1.57454", \
            "0.599653, 0.725903, 0.788242, 0.885484, 1.04493, 1.30933, 1.74941", \
            "0.907754, 1.03343, 1.09561, 1.19281, 1.35225, 1.61667, 2.05679", \
            "1.45477, 1.58067, 1.64287, 1.73991, 1.89904, 2.16303, 2.60315" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05936, 0.15838, 0.22804, 0.3485, 0.5568, 0.9095, 1.4998", \
            "0.05933, 0.15838, 0.22803, 0.3485, 0.5568, 0.9095, 1.4998", \
            "0.05908, 0.15833, 0.22803, 0.3484, 0.5568, 0.9095, 1.4998", \
            "0.05862, 0.15826, 0.228, 0.3484, 0.5568, 0.9095, 1.4999", \
            "0.0582, 0.1582, 0.2279, 0.3484, 0.5568, 0.9095, 1.4999", \
            "0.0579, 0.1579, 0.2277, 0.3483, 0.5568, 0.9095, 1.4998", \
            "0.0582, 0.1581, 0.2277, 0.3479, 0.5559, 0.9087, 1.4994" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00993963, 0.0101417, 0.0102027, 0.0102498, 0.0102828, 0.0103033, 0.0103189", \
            "0.0102994, 0.0104835, 0.0105437, 0.0105935, 0.0106304, 0.0106541, 0.0106763", \
            "0.0111782, 0.0113407, 0.0113987, 0.0114511, 0.0114931, 0.0115222, 0.0115509", \
            "0.0132681, 0.0133889, 0.0134418, 0.013496, 0.0135448, 0.0135826, 0.0136253", \
            "0.0174934, 0.0175304, 0.0175713, 0.0176197, 0.0176708, 0.0177161, 0.017774", \
            "0.0251736, 0.0250729, 0.0250938, 0.0251271, 0.025169, 0.0252154, 0.025283", \
            "0.0389976, 0.0387116, 0.0387046, 0.0387145, 0.0387377, 0.0387733, 0.0388398" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00956012, 0.00964572, 0.00970311, 0.00972304, 0.00976274, 0.00979052, 0.0098087", \
            "0.0101023, 0.0101883, 0.0102449, 0.0103016, 0.0103414, 0.0103636, 0.0103822", \
            "0.0111137, 0.0112055, 0.011261, 0.0113151, 0.0113526, 0.0113821, 0.0114019", \
            "0.0132695, 0.013356, 0.0134084, 0.013461, 0.0135043, 0.0135353, 0.0135599", \
            "0.0173653, 0.0174372, 0.0174839, 0.0175339, 0.0175812, 0.0176193, 0.0176466", \
            "0.0246613, 0.0247116, 0.024754, 0.0247998, 0.0248465, 0.0248873, 0.0249208", \
            "0.0378559, 0.0378879, 0.0379243, 0.0379662, 0.0380094, 0.0380502, 0.0380862" \
          );
        }
      }
    }
  }
}
