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
  cell (ya_cinv2_x1) {
    area : 7.2576 ;
    cell_leakage_power : 248.719 ;
    leakage_power () {
      when : "!A & !B" ;
      value : 42.0297 ;
    }
    leakage_power () {
      when : "!A & B" ;
      value : 119.004 ;
    }
    leakage_power () {
      when : "A & !B" ;
      value : 131.836 ;
    }
    leakage_power () {
      when : "A & B" ;
      value : 248.719 ;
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
      capacitance : 0.00241406 ;
      rise_capacitance : 0.00241406 ;
      fall_capacitance : 0.00241261 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!B" ;
        rise_power (scalar) {
          values ("-0.00104405");
        }
      }
      internal_power () {
        when : "B" ;
        fall_power (scalar) {
          values ("0.0012749");
        }
      }
    }
    pin (B) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.00307331 ;
      rise_capacitance : 0.00307331 ;
      fall_capacitance : 0.00306875 ;
      max_transition : 2.5074 ;
      internal_power () {
        when : "!A" ;
        rise_power (scalar) {
          values ("-0.00132243");
        }
      }
      internal_power () {
        when : "A" ;
        fall_power (scalar) {
          values ("0.000474218");
        }
      }
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!A" ;
      three_state : "A ^ B" ;
      capacitance : 0.00306056 ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377555, 0.188955, 0.294249, 0.468373, 0.7599, 1.24573, 2.05538", \
            "0.0694416, 0.221842, 0.327098, 0.501168, 0.792628, 1.27839, 2.08797", \
            "0.0913726, 0.252466, 0.357758, 0.531846, 0.823312, 1.30907, 2.11864", \
            "0.121473, 0.313408, 0.418905, 0.59311, 0.884642, 1.37043, 2.18002", \
            "0.154424, 0.426073, 0.540485, 0.715293, 1.00716, 1.49314, 2.30284", \
            "0.170252, 0.593229, 0.748536, 0.954053, 1.25072, 1.7376, 2.5478", \
            "0.112997, 0.809907, 1.04407, 1.33337, 1.70948, 2.22348, 3.03601" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027219, 0.227132, 0.366337, 0.596549, 0.981976, 1.6243, 2.69479", \
            "0.032792, 0.226992, 0.366156, 0.596319, 0.98172, 1.62403, 2.69454", \
            "0.044101, 0.226995, 0.366138, 0.596288, 0.981668, 1.62397, 2.69446", \
            "0.066531, 0.235401, 0.367252, 0.596278, 0.981647, 1.62394, 2.69442", \
            "0.10911, 0.280106, 0.393413, 0.6036, 0.98163, 1.62392, 2.69439", \
            "0.1879, 0.39522, 0.49936, 0.6738, 1.0104, 1.62543, 2.69436", \
            "0.33265, 0.61227, 0.72957, 0.90411, 1.18403, 1.71578, 2.71072" \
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
            "0.0466409, 0.24886, 0.389697, 0.622602, 1.01256, 1.66244, 2.7455", \
            "0.0772962, 0.279899, 0.420695, 0.653547, 1.04344, 1.69324, 2.77624", \
            "0.09807, 0.307219, 0.44804, 0.680904, 1.07079, 1.72059, 2.80357", \
            "0.125549, 0.361044, 0.502036, 0.734999, 1.12494, 1.77477, 2.85776", \
            "0.152534, 0.464151, 0.609075, 0.842577, 1.23283, 1.88282, 2.96591", \
            "0.154721, 0.61773, 0.8018, 1.05522, 1.44704, 2.09788, 3.18143", \
            "0.0675559, 0.807389, 1.06995, 1.40676, 1.86332, 2.525, 3.61075" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038462, 0.316892, 0.510705, 0.831227, 1.36785, 2.26216, 3.75259", \
            "0.042509, 0.316738, 0.510504, 0.83097, 1.36755, 2.26184, 3.75228", \
            "0.053586, 0.316717, 0.510475, 0.830929, 1.3675, 2.26177, 3.7522", \
            "0.075759, 0.32139, 0.510489, 0.830905, 1.36746, 2.26172, 3.75214", \
            "0.118638, 0.357848, 0.528611, 0.83349, 1.36743, 2.26168, 3.75209", \
            "0.19806, 0.46981, 0.62001, 0.88762, 1.38279, 2.26166, 3.75205", \
            "0.34373, 0.68702, 0.8498, 1.10016, 1.52432, 2.32038, 3.75526" \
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
            "0.0878079, 0.0672409, 0.0494392, 0.0316871, -0.00188839, -0.0742945, -0.227511" \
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
            "0.0774121, 0.0525882, 0.0360012, 0.0163717, -0.0218461, -0.103107, -0.273337" \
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
            "0.0036575, 0.00367249, 0.00366913, 0.0036852, 0.00368517, 0.00368227, 0.00367602", \
            "0.00368715, 0.00369268, 0.00368835, 0.0036328, 0.00369562, 0.00368901, 0.00368849", \
            "0.00369165, 0.00369074, 0.00368694, 0.00363647, 0.0036919, 0.00368342, 0.00368637", \
            "0.00368801, 0.00368921, 0.00368671, 0.00364564, 0.0036882, 0.00368162, 0.00367066", \
            "0.00368672, 0.003688, 0.00368723, 0.00366063, 0.00368652, 0.00368399, 0.0036767", \
            "0.00368593, 0.00368731, 0.00368762, 0.00367711, 0.00368986, 0.0036825, 0.00366746", \
            "0.00368551, 0.00368658, 0.00368731, 0.00368653, 0.00365116, 0.00368586, 0.00368015" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000339788, -0.000346465, -0.000347136, -0.000347828, -0.000348685, -0.000349833, -0.000351369", \
            "-0.000407995, -0.00040541, -0.000405112, -0.000404766, -0.000404425, -0.000404212, -0.00040429", \
            "-0.0004189, -0.000419321, -0.000419086, -0.000418778, -0.000418428, -0.000418128, -0.000418021", \
            "-0.000431172, -0.000431851, -0.000431723, -0.000431505, -0.000431215, -0.000430918, -0.00043073", \
            "-0.000440376, -0.000442702, -0.000442764, -0.000442697, -0.000442523, -0.000442298, -0.000442118", \
            "-0.00044827, -0.000451767, -0.000452205, -0.000452419, -0.000452453, -0.000452373, -0.000452276", \
            "-0.000456805, -0.000458993, -0.000459981, -0.000460709, -0.000461138, -0.000461336, -0.000461425" \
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
            "0.0409325, 0.193782, 0.299158, 0.47333, 0.764886, 1.25073, 2.06039", \
            "0.0741992, 0.227144, 0.332494, 0.506628, 0.798127, 1.28391, 2.09351", \
            "0.0976238, 0.259388, 0.364657, 0.538736, 0.830198, 1.31595, 2.12552", \
            "0.12849, 0.324167, 0.429144, 0.603032, 0.894371, 1.38004, 2.18956", \
            "0.160924, 0.44585, 0.558915, 0.732132, 1.02303, 1.50841, 2.31775", \
            "0.174429, 0.614971, 0.780264, 0.989334, 1.28112, 1.76547, 2.57415", \
            "0.11299, 0.816276, 1.06979, 1.38227, 1.77494, 2.28238, 3.08863" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027604, 0.227168, 0.366362, 0.596563, 0.981985, 1.62431, 2.69479", \
            "0.032934, 0.227012, 0.366172, 0.596325, 0.981725, 1.62404, 2.69453", \
            "0.04593, 0.226982, 0.366137, 0.596302, 0.981686, 1.62398, 2.69447", \
            "0.068267, 0.236428, 0.366865, 0.596275, 0.981648, 1.62394, 2.69442", \
            "0.108092, 0.293556, 0.399889, 0.60431, 0.98162, 1.6239, 2.69438", \
            "0.17869, 0.43807, 0.5378, 0.69623, 1.01716, 1.62476, 2.69433", \
            "0.30489, 0.69034, 0.82296, 0.99666, 1.24702, 1.74265, 2.71221" \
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
            "0.0513103, 0.255693, 0.396634, 0.629605, 1.0196, 1.6695, 2.75258", \
            "0.0834573, 0.287047, 0.427963, 0.660894, 1.05083, 1.70067, 2.78368", \
            "0.107584, 0.317447, 0.458301, 0.691189, 1.08109, 1.73091, 2.81389", \
            "0.137701, 0.378421, 0.519074, 0.751824, 1.14164, 1.79138, 2.87433", \
            "0.166144, 0.499028, 0.641056, 0.873407, 1.26292, 1.91247, 2.99528", \
            "0.168359, 0.673056, 0.867264, 1.11703, 1.5058, 2.1547, 3.23707", \
            "0.0797443, 0.869619, 1.1617, 1.52624, 1.99009, 2.64066, 3.72165" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038886, 0.316937, 0.510747, 0.831247, 1.36786, 2.26216, 3.75259", \
            "0.042207, 0.316753, 0.510523, 0.830979, 1.36757, 2.26184, 3.75229", \
            "0.056395, 0.316733, 0.510485, 0.830938, 1.36751, 2.26178, 3.75221", \
            "0.079983, 0.320878, 0.51046, 0.83091, 1.36746, 2.26172, 3.75214", \
            "0.122057, 0.368414, 0.53118, 0.83223, 1.36742, 2.26168, 3.75208", \
            "0.19553, 0.51687, 0.65308, 0.90189, 1.38246, 2.26164, 3.75203", \
            "0.32528, 0.78403, 0.95581, 1.18814, 1.57189, 2.32996, 3.75247" \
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
            "0.0932137, 0.0810316, 0.0507895, 0.0221689, -0.0260318, -0.124358, -0.326723" \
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
            "0.0806799, 0.0637408, 0.0368032, 0.00934852, -0.0386606, -0.136489, -0.337398" \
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
            "0.00360526, 0.00366471, 0.0036634, 0.00368118, 0.00368051, 0.0036792, 0.00367677", \
            "0.00367218, 0.00372378, 0.00372409, 0.00367049, 0.00373765, 0.00373385, 0.00373394", \
            "0.00371294, 0.00374246, 0.00374223, 0.00369284, 0.00375241, 0.00374471, 0.00373438", \
            "0.00376647, 0.00376632, 0.00376414, 0.00372156, 0.00376702, 0.00376031, 0.0037581", \
            "0.00383111, 0.00379902, 0.00379295, 0.00375998, 0.00378653, 0.00377856, 0.00376566", \
            "0.00389562, 0.00384207, 0.00383071, 0.003808, 0.00381262, 0.0038016, 0.00378956", \
            "0.00395601, 0.00389252, 0.00387695, 0.00385954, 0.00380127, 0.00383211, 0.00382283" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000351673, 0.000424135, 0.000427156, 0.000428782, 0.000429389, 0.000429157, 0.000428191", \
            "0.000421645, 0.000461111, 0.000464732, 0.000467245, 0.000468961, 0.000470024, 0.000470468", \
            "0.000454323, 0.000472861, 0.00047541, 0.000477281, 0.000478647, 0.00047958, 0.000480075", \
            "0.000486413, 0.000487794, 0.000488147, 0.000488454, 0.000488759, 0.00048904, 0.000489207", \
            "0.000519879, 0.000506982, 0.000504362, 0.000502143, 0.000500428, 0.000499234, 0.000498427", \
            "0.000551097, 0.000530034, 0.000524676, 0.00051964, 0.000515216, 0.000511655, 0.000508982", \
            "0.000579293, 0.000555291, 0.000548222, 0.000541022, 0.000534051, 0.000527774, 0.000522491" \
          );
        }
      }
    }
  }
}
