library (opril_typ_1p20V_25C) {
  comment : "OPRIL at typ_1p20V_25C, written by opril char from the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (opril_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : opril_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (opril_inv_2) {
    area : 9.6768;
    cell_leakage_power : 91.5137;
    leakage_power () {
      value : 74.9623;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.065;
      when : "A";
      related_pg_pin : VDD;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0167834, 0.0811859, 0.124239, 0.195322, 0.314262, 0.512442, 0.842709", \
            "0.0335752, 0.114628, 0.157796, 0.229005, 0.348056, 0.546318, 0.876642", \
            "0.0417697, 0.14829, 0.191434, 0.262629, 0.381703, 0.579998, 0.910351", \
            "0.0519904, 0.20482, 0.258492, 0.330477, 0.449502, 0.647772, 0.978127", \
            "0.0635772, 0.281933, 0.361449, 0.45995, 0.58576, 0.783966, 1.1142", \
            "0.074614, 0.380929, 0.49823, 0.645158, 0.828771, 1.0564, 1.38674", \
            "0.0810084, 0.502627, 0.670939, 0.886763, 1.161, 1.50188, 1.92325" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00903573, 0.0996457, 0.161987, 0.26509, 0.437729, 0.72546, 1.20501", \
            "0.0254303, 0.10069, 0.161999, 0.265097, 0.437733, 0.725461, 1.20501", \
            "0.0364215, 0.111634, 0.165484, 0.265109, 0.437734, 0.725467, 1.20502", \
            "0.0537668, 0.148932, 0.191494, 0.276378, 0.438258, 0.725464, 1.20501", \
            "0.0816526, 0.22084, 0.269531, 0.337311, 0.471248, 0.730914, 1.20502", \
            "0.128331, 0.331272, 0.403483, 0.492905, 0.608963, 0.817617, 1.23097", \
            "0.210462, 0.498401, 0.607006, 0.741619, 0.908688, 1.11897, 1.44375" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.015805, 0.0670952, 0.101345, 0.157913, 0.252579, 0.410323, 0.67321", \
            "0.0334211, 0.10236, 0.136684, 0.193333, 0.288063, 0.445854, 0.708772", \
            "0.0430027, 0.137413, 0.172045, 0.228653, 0.323376, 0.481173, 0.744098", \
            "0.0559842, 0.193413, 0.24047, 0.29995, 0.394527, 0.55224, 0.815126", \
            "0.0730494, 0.27283, 0.343362, 0.430011, 0.537785, 0.695131, 0.957755", \
            "0.0948243, 0.38045, 0.486104, 0.616951, 0.778998, 0.978352, 1.24377", \
            "0.122399, 0.522588, 0.677312, 0.872831, 1.11812, 1.41994, 1.78999" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00706799, 0.0740077, 0.120309, 0.196885, 0.325104, 0.538803, 0.894969", \
            "0.0221052, 0.0759365, 0.120327, 0.196889, 0.325108, 0.538807, 0.894971", \
            "0.0328946, 0.088307, 0.125721, 0.197187, 0.325118, 0.538813, 0.894972", \
            "0.0500138, 0.125863, 0.154451, 0.212422, 0.327509, 0.538809, 0.894975", \
            "0.0780071, 0.192333, 0.230092, 0.278264, 0.36761, 0.550208, 0.894971", \
            "0.124971, 0.297372, 0.354802, 0.424672, 0.512818, 0.649432, 0.935904", \
            "0.20746, 0.461212, 0.550261, 0.65814, 0.789557, 0.951794, 1.17092" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00704872, 0.0078508, 0.00791739, 0.00796102, 0.00798891, 0.00800618, 0.00801672", \
            "0.00717872, 0.00748248, 0.00762494, 0.00775005, 0.00784693, 0.00791477, 0.00795948", \
            "0.00762623, 0.00743271, 0.0075302, 0.00764915, 0.00776247, 0.00785297, 0.00791772", \
            "0.00871345, 0.00770809, 0.00765086, 0.00766346, 0.0077255, 0.00780428, 0.00787563", \
            "0.0111729, 0.00885458, 0.00848134, 0.00819844, 0.0080246, 0.00795044, 0.00793944", \
            "0.0164484, 0.0120729, 0.0111252, 0.0102438, 0.00948822, 0.00891593, 0.00853492", \
            "0.0274203, 0.0200394, 0.0180772, 0.0160894, 0.0141613, 0.0124326, 0.0110142" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00178191, -0.00098523, -0.000933659, -0.000900661, -0.000879874, -0.000867082, -0.00085929", \
            "-0.00174843, -0.001307, -0.00117078, -0.00106284, -0.000984891, -0.000932714, -0.000899267", \
            "-0.00132719, -0.00138154, -0.00126399, -0.00114669, -0.00104868, -0.00097681, -0.000928075", \
            "-0.000265037, -0.00117321, -0.00118546, -0.00114197, -0.00107279, -0.00100489, -0.000950969", \
            "0.00217195, -0.000125339, -0.000453182, -0.000680037, -0.000806271, -0.000858311, -0.000871169", \
            "0.00742915, 0.0029614, 0.00203793, 0.00120925, 0.000528071, 2.9514e-5, -0.000303566", \
            "0.0183894, 0.0107724, 0.00877431, 0.00679594, 0.00493018, 0.00330646, 0.00200704" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00633028;
      rise_capacitance : 0.00633121;
      fall_capacitance : 0.00632934;
      max_transition : 2.5074;
    }
  }
  cell (opril_buf_4) {
    area : 16.9344;
    cell_leakage_power : 277.748;
    leakage_power () {
      value : 351.54;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 203.957;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0611632, 0.133456, 0.176752, 0.247983, 0.367013, 0.565247, 0.895546", \
            "0.0961916, 0.168193, 0.211547, 0.282848, 0.401934, 0.600205, 0.930527", \
            "0.127011, 0.200022, 0.243301, 0.314589, 0.433685, 0.631973, 0.96231", \
            "0.172011, 0.25004, 0.293021, 0.363941, 0.482826, 0.681005, 1.01128", \
            "0.234344, 0.322063, 0.364767, 0.435279, 0.553701, 0.751307, 1.08124", \
            "0.31842, 0.422431, 0.465694, 0.53543, 0.653019, 0.85006, 1.17929", \
            "0.431239, 0.558822, 0.606899, 0.677292, 0.79386, 0.989881, 1.31821" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0181261, 0.105329, 0.167224, 0.270156, 0.442726, 0.730419, 1.20995", \
            "0.0185981, 0.105366, 0.167237, 0.270161, 0.44273, 0.730422, 1.20995", \
            "0.0231913, 0.105636, 0.16729, 0.270173, 0.442735, 0.730425, 1.20995", \
            "0.0319253, 0.108113, 0.168289, 0.270464, 0.44275, 0.730424, 1.20995", \
            "0.0459494, 0.115237, 0.17233, 0.27248, 0.443716, 0.730782, 1.20995", \
            "0.0675027, 0.131978, 0.182681, 0.277938, 0.446745, 0.732595, 1.21094", \
            "0.100791, 0.166799, 0.208874, 0.293756, 0.454988, 0.737479, 1.21411" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0712114, 0.138045, 0.173356, 0.230507, 0.325511, 0.483459, 0.746469", \
            "0.104494, 0.171183, 0.206542, 0.263735, 0.358769, 0.516738, 0.779761", \
            "0.135102, 0.202527, 0.237895, 0.295099, 0.390145, 0.548123, 0.811154", \
            "0.179537, 0.252503, 0.288014, 0.344949, 0.439747, 0.597577, 0.860522", \
            "0.238751, 0.321425, 0.357644, 0.414744, 0.50933, 0.666558, 0.928981", \
            "0.314342, 0.412005, 0.450316, 0.507917, 0.60199, 0.758797, 1.02078", \
            "0.408302, 0.527004, 0.570993, 0.631834, 0.726422, 0.882542, 1.14356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0211597, 0.0868341, 0.131685, 0.207248, 0.334991, 0.548531, 0.904627", \
            "0.0213597, 0.086888, 0.131715, 0.207259, 0.334997, 0.548533, 0.904629", \
            "0.0248883, 0.0873492, 0.131899, 0.207304, 0.335002, 0.548535, 0.904633", \
            "0.0341863, 0.0915838, 0.134227, 0.208244, 0.335167, 0.548542, 0.904633", \
            "0.048935, 0.101822, 0.141559, 0.21283, 0.337493, 0.549503, 0.90481", \
            "0.071385, 0.121433, 0.156412, 0.222503, 0.343385, 0.553137, 0.906904", \
            "0.105378, 0.157216, 0.187222, 0.24501, 0.357417, 0.561224, 0.912184" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0140737, 0.0157597, 0.0159403, 0.0160538, 0.0161225, 0.016163, 0.0161868", \
            "0.0138649, 0.0151933, 0.015459, 0.0156605, 0.0157974, 0.0158825, 0.0159332", \
            "0.0140459, 0.0149816, 0.0152689, 0.0155163, 0.0157037, 0.01583, 0.0159092", \
            "0.0147789, 0.0150204, 0.0152904, 0.0155592, 0.015792, 0.0159673, 0.0160861", \
            "0.0167437, 0.0157074, 0.0159028, 0.0161432, 0.0163897, 0.0166039, 0.0167663", \
            "0.0210639, 0.0178467, 0.0178861, 0.0180242, 0.018224, 0.0184386, 0.0186299", \
            "0.0297414, 0.0231091, 0.0228656, 0.0227889, 0.0228442, 0.0229838, 0.023156" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0191606, 0.0207765, 0.0209441, 0.0210522, 0.0211201, 0.0211615, 0.0211866", \
            "0.018954, 0.0203154, 0.020555, 0.0207259, 0.0208392, 0.0209102, 0.0209537", \
            "0.0191969, 0.0201501, 0.020428, 0.0206472, 0.0208033, 0.0209055, 0.0209697", \
            "0.0201125, 0.0202257, 0.0205084, 0.0207642, 0.0209663, 0.0211083, 0.0212011", \
            "0.0223298, 0.0209444, 0.0211679, 0.0214177, 0.0216478, 0.0218282, 0.0219548", \
            "0.0268856, 0.0231102, 0.0231809, 0.0233475, 0.0235543, 0.0237499, 0.0239053", \
            "0.0357128, 0.0283938, 0.0281636, 0.0281239, 0.028211, 0.0283586, 0.0285118" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00327322;
      rise_capacitance : 0.00327382;
      fall_capacitance : 0.00327263;
      max_transition : 2.5074;
    }
  }
  cell (opril_tiehi) {
    area : 7.2576;
    cell_leakage_power : 14.7806;
    leakage_power () {
      value : 14.7806;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (opril_tielo) {
    area : 7.2576;
    cell_leakage_power : 19.4803;
    leakage_power () {
      value : 19.4803;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
  cell (opril_tap) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (opril_fill) {
    area : 2.4192;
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
