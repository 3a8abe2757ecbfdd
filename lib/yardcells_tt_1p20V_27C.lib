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
      value : 48.8778 ;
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
      capacitance : 0.00265918 ;
      rise_capacitance : 0.00264473 ;
      fall_capacitance : 0.00265918 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!B" ;
        rise_power (scalar) {
          values ("-0.00145448");
        }
      }
      internal_power () {
        when : "B" ;
        fall_power (scalar) {
          values ("0.00169516");
        }
      }
    }
    pin (B) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0032859 ;
      rise_capacitance : 0.0032859 ;
      fall_capacitance : 0.00328112 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!A" ;
        rise_power (scalar) {
          values ("-0.0017355");
        }
      }
      internal_power () {
        when : "A" ;
        fall_power (scalar) {
          values ("0.00053025");
        }
      }
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!A" ;
      three_state : "A ^ B" ;
      capacitance : 0.00316978 ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266108, 0.117655, 0.181085, 0.285985, 0.461627, 0.754354, 1.24221", \
            "0.0516112, 0.147599, 0.211038, 0.315932, 0.491556, 0.784255, 1.27208", \
            "0.0659475, 0.175997, 0.239528, 0.344475, 0.520131, 0.812846, 1.30068", \
            "0.0819382, 0.229833, 0.296267, 0.401485, 0.577292, 0.870095, 1.35798", \
            "0.0895649, 0.311224, 0.397346, 0.514448, 0.691274, 0.984477, 1.47258", \
            "0.0612349, 0.416688, 0.541564, 0.699672, 0.911064, 1.21169, 1.70083", \
            "-0.0717453, 0.519686, 0.716185, 0.952898, 1.2482, 1.63068, 2.154" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017465, 0.138548, 0.22307, 0.3629, 0.597022, 0.987212, 1.6375", \
            "0.02636, 0.138492, 0.22302, 0.362811, 0.596915, 0.987077, 1.63736", \
            "0.036933, 0.141974, 0.223279, 0.362812, 0.5969, 0.98706, 1.63733", \
            "0.057578, 0.16169, 0.233982, 0.365, 0.596895, 0.987057, 1.63732", \
            "0.095897, 0.217538, 0.282048, 0.394549, 0.60668, 0.98707, 1.63731", \
            "0.16569, 0.3243, 0.39509, 0.50264, 0.68146, 1.02086, 1.64047", \
            "0.29225, 0.51898, 0.60578, 0.72702, 0.91001, 1.20065, 1.73899" \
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
            "0.033433, 0.161884, 0.251387, 0.39941, 0.647257, 1.06033, 1.74876", \
            "0.0571378, 0.188762, 0.278262, 0.426276, 0.674103, 1.08715, 1.77554", \
            "0.0700474, 0.213276, 0.30285, 0.450906, 0.698757, 1.11181, 1.80021", \
            "0.0829263, 0.261339, 0.351637, 0.499924, 0.747906, 1.16104, 1.84948", \
            "0.0836733, 0.33602, 0.443639, 0.597133, 0.845779, 1.25927, 1.94792", \
            "0.0408919, 0.428104, 0.574347, 0.768002, 1.03886, 1.45425, 2.14384", \
            "-0.12063, 0.502973, 0.721736, 0.994106, 1.34892, 1.83081, 2.53258" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025922, 0.205347, 0.330419, 0.53728, 0.883631, 1.46087, 2.4229", \
            "0.033906, 0.205312, 0.33036, 0.537181, 0.883505, 1.46071, 2.42272", \
            "0.044565, 0.206746, 0.330352, 0.537171, 0.883497, 1.46069, 2.42269", \
            "0.065771, 0.221782, 0.33639, 0.537385, 0.883485, 1.46068, 2.42267", \
            "0.104782, 0.274559, 0.375049, 0.557461, 0.88677, 1.46067, 2.42266", \
            "0.17468, 0.38213, 0.48693, 0.65063, 0.94259, 1.47726, 2.42265", \
            "0.29921, 0.57884, 0.69945, 0.87676, 1.15389, 1.6193, 2.48291" \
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
            "0.0912311, 0.0785725, 0.0651459, 0.0629438, 0.0634515, 0.0603221, 0.0460056" \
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
            "0.080679, 0.0645052, 0.0534931, 0.0496749, 0.045356, 0.0326358, -0.000621123" \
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
            "0.00483396, 0.00484649, 0.00485091, 0.00485568, 0.00485382, 0.00482853, 0.00474918", \
            "0.0049025, 0.00489628, 0.00489806, 0.00489983, 0.00489582, 0.00486933, 0.00478998", \
            "0.00489793, 0.00489616, 0.00489746, 0.00489863, 0.00489461, 0.00486812, 0.00478997", \
            "0.00489557, 0.00489579, 0.00489673, 0.00489766, 0.0048934, 0.00486931, 0.00479356", \
            "0.00489481, 0.00489625, 0.00489623, 0.00489691, 0.00489458, 0.00487529, 0.00480674", \
            "0.0048943, 0.00489536, 0.00489594, 0.00489663, 0.00489574, 0.00488365, 0.0048307", \
            "0.00489397, 0.00489468, 0.00489514, 0.00489582, 0.00489685, 0.00489316, 0.00486181" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000519585, -0.000502971, -0.000502344, -0.000502091, -0.000502217, -0.000502765, -0.000503772", \
            "-0.000558158, -0.000562033, -0.000561661, -0.000561184, -0.000560586, -0.000559903, -0.000559227", \
            "-0.00057656, -0.000577363, -0.000577167, -0.000576846, -0.000576372, -0.000575751, -0.00057503", \
            "-0.000587694, -0.000590987, -0.000591048, -0.000590946, -0.00059066, -0.000590189, -0.000589551", \
            "-0.000597038, -0.000602259, -0.000602836, -0.000603092, -0.000603078, -0.000602826, -0.000602355", \
            "-0.000607252, -0.000610864, -0.000612216, -0.000613116, -0.000613581, -0.000613675, -0.000613464", \
            "-0.000617171, -0.000617743, -0.000619143, -0.000620828, -0.000622121, -0.000622844, -0.000623079" \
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
            "0.0284954, 0.120534, 0.184017, 0.288951, 0.464614, 0.75735, 1.24522", \
            "0.0565307, 0.152677, 0.216118, 0.321015, 0.496642, 0.789343, 1.27717", \
            "0.0722582, 0.184021, 0.247348, 0.352175, 0.527757, 0.820428, 1.30823", \
            "0.0894256, 0.244982, 0.310114, 0.414713, 0.590139, 0.88271, 1.37045", \
            "0.0979777, 0.332931, 0.423891, 0.540434, 0.715379, 1.0076, 1.49513", \
            "0.0700771, 0.438253, 0.574989, 0.745507, 0.962479, 1.25796, 1.7447", \
            "-0.0629775, 0.529873, 0.742795, 1.00312, 1.3261, 1.72884, 2.2459" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017463, 0.138579, 0.223099, 0.362909, 0.597015, 0.987202, 1.6375", \
            "0.027256, 0.138491, 0.223021, 0.362811, 0.596912, 0.987078, 1.63736", \
            "0.037998, 0.141916, 0.223017, 0.362813, 0.596902, 0.987057, 1.63734", \
            "0.057328, 0.166946, 0.235782, 0.36456, 0.596898, 0.987051, 1.63732", \
            "0.091637, 0.238387, 0.298028, 0.402449, 0.60751, 0.98704, 1.63731", \
            "0.15236, 0.36461, 0.44178, 0.54485, 0.70604, 1.02795, 1.63914", \
            "0.26092, 0.58212, 0.68886, 0.82489, 1.00701, 1.26663, 1.76655" \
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
            "0.036236, 0.166049, 0.255633, 0.403706, 0.651587, 1.06468, 1.75312", \
            "0.0638779, 0.195627, 0.285163, 0.433197, 0.681044, 1.0941, 1.7825", \
            "0.0790382, 0.224468, 0.313916, 0.461892, 0.709698, 1.12272, 1.81111", \
            "0.0937201, 0.282319, 0.371618, 0.519434, 0.767117, 1.18006, 1.8684", \
            "0.0954074, 0.373504, 0.484467, 0.634906, 0.882292, 1.29499, 1.98315", \
            "0.0521567, 0.476045, 0.638952, 0.845183, 1.11284, 1.52509, 2.21273", \
            "-0.112316, 0.550026, 0.796978, 1.10416, 1.49168, 1.98285, 2.6731" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026206, 0.205397, 0.330461, 0.537309, 0.883651, 1.46088, 2.42291", \
            "0.035066, 0.205322, 0.330371, 0.537196, 0.883518, 1.46072, 2.42273", \
            "0.047023, 0.206113, 0.330359, 0.537176, 0.883497, 1.4607, 2.4227", \
            "0.068263, 0.225334, 0.336288, 0.537172, 0.883482, 1.46068, 2.42267", \
            "0.105216, 0.296999, 0.388405, 0.56112, 0.88535, 1.46067, 2.42266", \
            "0.16907, 0.43515, 0.54061, 0.68855, 0.95903, 1.47686, 2.42264", \
            "0.28077, 0.66852, 0.80927, 0.99425, 1.25025, 1.6714, 2.49281" \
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
            "0.0896201, 0.0799752, 0.0607816, 0.0518708, 0.0415658, 0.0188522, -0.032339" \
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
            "0.0764662, 0.0646424, 0.0494563, 0.0408112, 0.0292631, 0.00411355, -0.0515148" \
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
            "0.00466259, 0.00472577, 0.00473367, 0.0047406, 0.00474103, 0.00471574, 0.00463639", \
            "0.00477858, 0.00481229, 0.00481863, 0.00482363, 0.00482142, 0.00479613, 0.00471678", \
            "0.00484478, 0.00484144, 0.00484406, 0.00484607, 0.00484181, 0.00481532, 0.00473717", \
            "0.00491783, 0.00487995, 0.00487573, 0.00487258, 0.0048658, 0.00483811, 0.00476116", \
            "0.00499266, 0.00493009, 0.00491711, 0.00490688, 0.00489578, 0.00486809, 0.00479354", \
            "0.00506141, 0.00498596, 0.0049683, 0.00495111, 0.00493414, 0.00490765, 0.0048415", \
            "0.00512329, 0.005046, 0.00502498, 0.00500371, 0.00498205, 0.00495796, 0.00490501" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000526101, 0.000616983, 0.000621718, 0.000624621, 0.00062624, 0.000626856, 0.000626643", \
            "0.000638356, 0.000652778, 0.000655678, 0.000657869, 0.00065958, 0.000660968, 0.000662095", \
            "0.000664187, 0.000666782, 0.000667593, 0.000668308, 0.000669014, 0.000669767, 0.000670571", \
            "0.000697094, 0.000684888, 0.000682802, 0.00068111, 0.000679929, 0.000679311, 0.000679204", \
            "0.00072814, 0.000706768, 0.000701826, 0.000697328, 0.000693529, 0.000690678, 0.000688835", \
            "0.000756147, 0.000730672, 0.000723869, 0.000717101, 0.000710716, 0.000705191, 0.000700849", \
            "0.000781176, 0.000755135, 0.000747475, 0.000739425, 0.000731264, 0.00072347, 0.00071651" \
          );
        }
      }
    }
  }
  cell (ya_acff_x1) {
    area : 70.7616 ;
    ff (IQ,IQN) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    cell_leakage_power : 402.01 ;
    leakage_power () {
      when : "!CK & !D & !Q" ;
      value : 282.089 ;
    }
    leakage_power () {
      when : "!CK & !D & Q" ;
      value : 262.042 ;
    }
    leakage_power () {
      when : "!CK & D & !Q" ;
      value : 334.561 ;
    }
    leakage_power () {
      when : "!CK & D & Q" ;
      value : 265.185 ;
    }
    leakage_power () {
      when : "CK & !D & !Q" ;
      value : 318.734 ;
    }
    leakage_power () {
      when : "CK & !D & Q" ;
      value : 329.491 ;
    }
    leakage_power () {
      when : "CK & D & !Q" ;
      value : 402.01 ;
    }
    leakage_power () {
      when : "CK & D & Q" ;
      value : 301.83 ;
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
      capacitance : 0.00787976 ;
      rise_capacitance : 0.0074263 ;
      fall_capacitance : 0.00787976 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.09287, 0.40428, 1.9829" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.32221, 0.46221, 1.21821" \
          );
        }
      }
      internal_power () {
        when : "!D & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00461583, -0.00460846, -0.00460788" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00460187, 0.00460613, 0.00460571" \
          );
        }
      }
      internal_power () {
        when : "!D & Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0342302, 0.0319738, 0.0385186" \
          );
        }
      }
      internal_power () {
        when : "D & !Q" ;
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00844224, 0.00886632, 0.0152958" \
          );
        }
      }
      internal_power () {
        when : "D & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00281346, -0.00273141, -0.00272885" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00264255, 0.00272526, 0.00272827" \
          );
        }
      }
    }
    pin (D) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0159318 ;
      rise_capacitance : 0.0157691 ;
      fall_capacitance : 0.0159318 ;
      max_transition : 2.5074 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.21623, 0.27923, 0.77523", \
            "0.39067, 0.45167, 0.96167", \
            "1.47803, 1.50868, 2.28268" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.32937, 0.36537, 0.92237", \
            "0.44252, 0.47852, 1.02852", \
            "0.9174, 0.90613, 1.45313" \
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
            "-0.01525, 0.10733, 0.96808", \
            "-0.12098, 0.02815, 0.89845", \
            "-0.73132, -0.23045, 0.77756" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.05094, 0.19031, 1.05863", \
            "0.16736, 0.24921, 1.12747", \
            "1.09836, 0.70388, 1.73673" \
          );
        }
      }
      internal_power () {
        when : "!CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00528849, 0.0108783, 0.0603287" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0370239, 0.0545873, 0.159961" \
          );
        }
      }
      internal_power () {
        when : "!CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00549148, 0.0110568, 0.0605063" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0362928, 0.0538083, 0.158946" \
          );
        }
      }
      internal_power () {
        when : "CK & !Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00156662, 0.00155285, 0.00526642" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0067006, 0.00676964, 0.010564" \
          );
        }
      }
      internal_power () {
        when : "CK & Q" ;
        rise_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00124933, 0.00124065, 0.00495518" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00700869, 0.00707968, 0.0108745" \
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
            "0.100347, 0.178848, 0.222547, 0.29377, 0.412794, 0.611171, 0.941785", \
            "0.137981, 0.216067, 0.259783, 0.331047, 0.450122, 0.648536, 0.979187", \
            "0.180171, 0.25782, 0.301532, 0.372815, 0.49193, 0.69039, 1.02108", \
            "0.262413, 0.340932, 0.384611, 0.455847, 0.574952, 0.773433, 1.10416", \
            "0.408205, 0.490744, 0.534484, 0.605572, 0.724527, 0.922942, 1.25367", \
            "0.669231, 0.757065, 0.800469, 0.871305, 0.990221, 1.18863, 1.51928", \
            "1.14947, 1.24349, 1.28645, 1.35672, 1.47512, 1.67329, 2.00411" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03205, 0.11071, 0.16963, 0.27082, 0.4429, 0.73087, 1.21108", \
            "0.03158, 0.11076, 0.16968, 0.27084, 0.44289, 0.73087, 1.21109", \
            "0.0314, 0.11077, 0.16969, 0.27084, 0.4429, 0.73087, 1.21109", \
            "0.03459, 0.11155, 0.17008, 0.27097, 0.44291, 0.73087, 1.21108", \
            "0.04207, 0.11448, 0.17157, 0.27155, 0.44302, 0.73087, 1.21109", \
            "0.05166, 0.11781, 0.17305, 0.27224, 0.44359, 0.73128, 1.21122", \
            "0.06286, 0.12218, 0.17472, 0.27247, 0.44359, 0.73159, 1.21174" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146904, 0.219919, 0.256948, 0.315027, 0.410449, 0.568736, 0.832208", \
            "0.18771, 0.260658, 0.297679, 0.355758, 0.451183, 0.609476, 0.872951", \
            "0.231419, 0.304268, 0.341286, 0.399366, 0.4948, 0.653101, 0.916584", \
            "0.318488, 0.391112, 0.428121, 0.486206, 0.581656, 0.739977, 1.00348", \
            "0.471637, 0.543727, 0.580672, 0.638741, 0.734196, 0.892531, 1.15605", \
            "0.73755, 0.809842, 0.846735, 0.904639, 0.999803, 1.1579, 1.42142", \
            "1.22, 1.2925, 1.32945, 1.38744, 1.48274, 1.64083, 1.90395" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363, 0.09604, 0.13858, 0.2117, 0.338, 0.5512, 0.9077", \
            "0.03619, 0.09603, 0.13856, 0.2118, 0.338, 0.5511, 0.9077", \
            "0.03593, 0.09597, 0.13854, 0.2118, 0.338, 0.5512, 0.9078", \
            "0.03567, 0.09594, 0.1385, 0.2117, 0.338, 0.5511, 0.9078", \
            "0.03537, 0.0956, 0.1383, 0.2117, 0.3379, 0.5512, 0.9077", \
            "0.0357, 0.0958, 0.1382, 0.2111, 0.3373, 0.5507, 0.9075", \
            "0.0362, 0.096, 0.1384, 0.2115, 0.3375, 0.5503, 0.9068" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126398, 0.0129707, 0.0130454, 0.0130993, 0.0131354, 0.0131577, 0.0131729", \
            "0.0140396, 0.0143004, 0.014379, 0.0144465, 0.0144974, 0.0145329, 0.0145589", \
            "0.0161962, 0.0163844, 0.0164597, 0.0165336, 0.0165973, 0.0166448, 0.0166829", \
            "0.0205533, 0.0206217, 0.0206811, 0.0207502, 0.0208201, 0.0208808, 0.0209332", \
            "0.028533, 0.0283915, 0.0284217, 0.0284703, 0.0285311, 0.0285955, 0.0286611", \
            "0.0427719, 0.042347, 0.0423322, 0.0423432, 0.0423765, 0.0424264, 0.0424921", \
            "0.0688107, 0.0680132, 0.0679341, 0.0678883, 0.0678772, 0.0678923, 0.0679376" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110782, 0.0111394, 0.011197, 0.0112025, 0.0112426, 0.0112709, 0.0112896", \
            "0.012645, 0.012707, 0.012763, 0.0128229, 0.0128639, 0.0128848, 0.0129048", \
            "0.0148446, 0.0149146, 0.0149689, 0.0150253, 0.0150635, 0.0150957, 0.0151181", \
            "0.019171, 0.0192226, 0.0192736, 0.0193281, 0.0193748, 0.0194093, 0.0194388", \
            "0.0269394, 0.0269656, 0.0270096, 0.0270591, 0.0271084, 0.0271499, 0.0271806", \
            "0.0408366, 0.040838, 0.0408783, 0.0409228, 0.0409696, 0.0410116, 0.0410475", \
            "0.066436, 0.0664117, 0.0664461, 0.0664875, 0.0665305, 0.0665712, 0.0666082" \
          );
        }
      }
    }
  }
}
