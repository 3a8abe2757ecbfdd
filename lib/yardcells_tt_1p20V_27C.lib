/* yardcells_tt_1p20V_27C: written by yardcells.liberty from the ngspice runs of yardcells.char on the extracted cells; do not edit */
library (yardcells_tt_1p20V_27C) {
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
  nom_temperature : 27 ;
  nom_voltage : 1.2 ;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (yardcells_tt_1p20V_27C) {
    process : 1 ;
    temperature : 27 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : yardcells_tt_1p20V_27C ;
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
  cell (ya_cinv2_x1) {
    area : 7.2576 ;
    cell_leakage_power : 64.2611 ;
    leakage_power () {
      when : "!A & !B" ;
      value : 41.9397 ;
    }
    leakage_power () {
      when : "!A & B" ;
      value : 37.171 ;
    }
    leakage_power () {
      when : "A & !B" ;
      value : 48.8777 ;
    }
    leakage_power () {
      when : "A & B" ;
      value : 64.2611 ;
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
      capacitance : 0.00253148 ;
      rise_capacitance : 0.00252628 ;
      fall_capacitance : 0.00253148 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!B" ;
        rise_power (scalar) {
          values ("-0.00137159");
        }
      }
      internal_power () {
        when : "B" ;
        fall_power (scalar) {
          values ("0.00164644");
        }
      }
    }
    pin (B) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00320038 ;
      rise_capacitance : 0.00320038 ;
      fall_capacitance : 0.00319758 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!A" ;
        rise_power (scalar) {
          values ("-0.00174192");
        }
      }
      internal_power () {
        when : "A" ;
        fall_power (scalar) {
          values ("0.000536198");
        }
      }
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!A" ;
      three_state : "A ^ B" ;
      capacitance : 0.00299364 ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255232, 0.116532, 0.17996, 0.284858, 0.460498, 0.753222, 1.24108", \
            "0.0499784, 0.146469, 0.209907, 0.314801, 0.490425, 0.783123, 1.27095", \
            "0.0637431, 0.174857, 0.238391, 0.343342, 0.518999, 0.811715, 1.29955", \
            "0.0786105, 0.228575, 0.295123, 0.400348, 0.576158, 0.868963, 1.35684", \
            "0.0842421, 0.309596, 0.395998, 0.513275, 0.690134, 0.983341, 1.47145", \
            "0.0524624, 0.414336, 0.539753, 0.698217, 0.909835, 1.21055, 1.69969", \
            "-0.0864714, 0.516026, 0.713485, 0.950865, 1.24662, 1.62938, 2.15285" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016713, 0.137615, 0.222151, 0.361964, 0.596084, 0.986271, 1.63656", \
            "0.025534, 0.13759, 0.222098, 0.36189, 0.595979, 0.986139, 1.63642", \
            "0.036368, 0.141152, 0.222375, 0.361884, 0.595963, 0.986132, 1.6364", \
            "0.05692, 0.161093, 0.233219, 0.36411, 0.595971, 0.986121, 1.63639", \
            "0.095166, 0.217122, 0.281539, 0.39385, 0.60583, 0.98614, 1.63638", \
            "0.16479, 0.32402, 0.39474, 0.50218, 0.68084, 1.02005, 1.63957", \
            "0.29113, 0.51885, 0.60557, 0.72673, 0.9096, 1.2001, 1.73825" \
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
            "0.0318719, 0.160333, 0.249833, 0.397853, 0.645701, 1.05877, 1.74721", \
            "0.0551612, 0.18717, 0.276674, 0.424686, 0.672513, 1.08556, 1.77396", \
            "0.0675142, 0.211673, 0.301253, 0.44931, 0.697162, 1.11022, 1.79862", \
            "0.0792946, 0.259672, 0.350029, 0.49832, 0.746306, 1.15944, 1.84788", \
            "0.0781021, 0.334024, 0.441897, 0.595513, 0.844172, 1.25767, 1.94632", \
            "0.0320173, 0.425417, 0.572173, 0.766163, 1.03722, 1.45264, 2.14224", \
            "-0.135114, 0.498996, 0.718705, 0.991726, 1.34697, 1.82911, 2.53096" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024655, 0.204, 0.329065, 0.535915, 0.882264, 1.4595, 2.42152", \
            "0.032795, 0.203948, 0.328999, 0.535825, 0.882143, 1.45935, 2.42135", \
            "0.043729, 0.205454, 0.328991, 0.535815, 0.882129, 1.45933, 2.42132", \
            "0.064817, 0.220687, 0.335142, 0.536041, 0.882122, 1.45932, 2.4213", \
            "0.103716, 0.273725, 0.374039, 0.556251, 0.88545, 1.4593, 2.4213", \
            "0.17337, 0.38147, 0.48614, 0.64973, 0.94147, 1.47598, 2.42128", \
            "0.29758, 0.57832, 0.69887, 0.87605, 1.15304, 1.61825, 2.48168" \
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
            "0.0843967, 0.0707176, 0.0607639, 0.0595869, 0.0602245, 0.0569269, 0.0423044" \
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
            "0.0748685, 0.0586888, 0.0500365, 0.0469262, 0.0426529, 0.0297179, -0.00391266" \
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
            "0.00461343, 0.00462593, 0.00463035, 0.004635, 0.00463422, 0.00460773, 0.00452958", \
            "0.00468493, 0.00467596, 0.00467774, 0.00467939, 0.00467502, 0.00464853, 0.00456918", \
            "0.00467787, 0.00467608, 0.00467726, 0.00467843, 0.00467381, 0.00464732, 0.00456917", \
            "0.00467589, 0.00467583, 0.00467677, 0.00467746, 0.0046738, 0.00464971, 0.00457396", \
            "0.0046752, 0.00467641, 0.00467639, 0.00467695, 0.00467498, 0.00465449, 0.00458714", \
            "0.00467467, 0.00467552, 0.0046761, 0.00467655, 0.00467614, 0.00466405, 0.0046111", \
            "0.0046743, 0.00467496, 0.0046753, 0.00467598, 0.00467725, 0.00467236, 0.00464221" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00062885, -0.00061274, -0.000612111, -0.000611786, -0.000611783, -0.000612164, -0.000612983", \
            "-0.00066735, -0.000670729, -0.000670368, -0.00066989, -0.000669274, -0.000668547, -0.000667795", \
            "-0.000684821, -0.000685717, -0.000685525, -0.000685202, -0.00068472, -0.000684076, -0.000683308", \
            "-0.000695813, -0.000699032, -0.000699084, -0.000698972, -0.000698677, -0.000698191, -0.000697524", \
            "-0.000705168, -0.000710077, -0.000710607, -0.000710833, -0.000710798, -0.000710526, -0.000710031", \
            "-0.000715236, -0.000718558, -0.000719814, -0.000720641, -0.000721054, -0.000721112, -0.000720871", \
            "-0.000724879, -0.000725393, -0.000726687, -0.000728244, -0.000729431, -0.000730077, -0.000730258" \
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
            "0.0277153, 0.119825, 0.183308, 0.288244, 0.463907, 0.756644, 1.24451", \
            "0.055378, 0.151971, 0.215409, 0.320306, 0.495933, 0.788634, 1.27646", \
            "0.0706318, 0.183312, 0.246641, 0.351467, 0.527048, 0.819718, 1.30752", \
            "0.0870205, 0.24418, 0.309408, 0.414005, 0.58943, 0.882, 1.36974", \
            "0.0941929, 0.331758, 0.42299, 0.539729, 0.714671, 1.0069, 1.49442", \
            "0.063951, 0.436473, 0.573645, 0.744494, 0.961704, 1.25725, 1.74399", \
            "-0.0730795, 0.527071, 0.740722, 1.00159, 1.32496, 1.72798, 2.24519" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016665, 0.137647, 0.222163, 0.36198, 0.596088, 0.986271, 1.63657", \
            "0.02629, 0.137585, 0.2221, 0.361889, 0.595982, 0.986149, 1.63643", \
            "0.036735, 0.141058, 0.222078, 0.361876, 0.595973, 0.986128, 1.63641", \
            "0.055664, 0.166271, 0.234988, 0.363675, 0.595959, 0.986122, 1.63638", \
            "0.089121, 0.237689, 0.297423, 0.401698, 0.60665, 0.98611, 1.63638", \
            "0.14842, 0.36368, 0.44105, 0.54425, 0.70535, 1.02713, 1.63823", \
            "0.25452, 0.58084, 0.68789, 0.82411, 1.00637, 1.26602, 1.76578" \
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
            "0.0352023, 0.165066, 0.254649, 0.40272, 0.6506, 1.06369, 1.75213", \
            "0.0624914, 0.194639, 0.284174, 0.43221, 0.680054, 1.09311, 1.78151", \
            "0.0771036, 0.223478, 0.312925, 0.460903, 0.708707, 1.12173, 1.81012", \
            "0.0908381, 0.281329, 0.370629, 0.518442, 0.766125, 1.17907, 1.8674", \
            "0.0909961, 0.37208, 0.483364, 0.633913, 0.881297, 1.29399, 1.98215", \
            "0.0452149, 0.473921, 0.637333, 0.843946, 1.11184, 1.5241, 2.21174", \
            "-0.12351, 0.546761, 0.794527, 1.10232, 1.4903, 1.9818, 2.67211" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024855, 0.204029, 0.329088, 0.53593, 0.882282, 1.45951, 2.42153", \
            "0.034117, 0.203956, 0.329001, 0.535822, 0.882154, 1.45935, 2.42135", \
            "0.045522, 0.204785, 0.328986, 0.535814, 0.882125, 1.45933, 2.42133", \
            "0.066183, 0.224227, 0.33504, 0.535802, 0.882113, 1.45931, 2.42131", \
            "0.102222, 0.296044, 0.387375, 0.55993, 0.88402, 1.4593, 2.42129", \
            "0.16449, 0.43394, 0.53964, 0.68763, 0.95792, 1.47558, 2.42127", \
            "0.2737, 0.6669, 0.80801, 0.99321, 1.24938, 1.67037, 2.49159" \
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
            "0.0863635, 0.0764894, 0.0582252, 0.049569, 0.0390678, 0.0159353, -0.0357536" \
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
            "0.0738691, 0.0622724, 0.0474576, 0.038899, 0.0271241, 0.00162756, -0.0544338" \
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
            "0.00455416, 0.00462293, 0.00463107, 0.004638, 0.00463783, 0.00461254, 0.00453439", \
            "0.00467868, 0.00471101, 0.00471735, 0.00472223, 0.00471942, 0.00469413, 0.00461478", \
            "0.00474351, 0.00474064, 0.00474314, 0.00474503, 0.00474101, 0.00471452, 0.00463517", \
            "0.00481708, 0.00477939, 0.00477505, 0.00477178, 0.004765, 0.00473731, 0.00466036", \
            "0.00489126, 0.00482917, 0.00481631, 0.00480596, 0.00479378, 0.00476729, 0.00469274", \
            "0.00495915, 0.00488456, 0.00486702, 0.00484995, 0.00483334, 0.00480565, 0.0047395", \
            "0.00502016, 0.00494352, 0.00492286, 0.00490195, 0.00488125, 0.00485596, 0.00480421" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000375233, 0.000466984, 0.000471548, 0.000474346, 0.000475913, 0.000476517, 0.000476321", \
            "0.000486703, 0.000502267, 0.000505168, 0.000507371, 0.000509106, 0.000510529, 0.000511702", \
            "0.000513799, 0.000516282, 0.000517089, 0.000517812, 0.00051854, 0.000519329, 0.000520179", \
            "0.000547218, 0.000534472, 0.000532354, 0.000530651, 0.000529478, 0.000528886, 0.00052882", \
            "0.000578471, 0.00055647, 0.000551476, 0.000546941, 0.000543127, 0.000540283, 0.000538468", \
            "0.000606607, 0.000580525, 0.000573644, 0.000566818, 0.000560396, 0.000554852, 0.000550516", \
            "0.000631704, 0.000605129, 0.000597388, 0.000589266, 0.000581049, 0.000573216, 0.000566235" \
          );
        }
      }
    }
  }
}
