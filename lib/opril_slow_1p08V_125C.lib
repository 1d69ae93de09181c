library (opril_slow_1p08V_125C) {
  comment : "OPRIL at slow_1p08V_125C, written by opril char from the netlists of signoff extract";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (opril_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : opril_slow_1p08V_125C;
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
    cell_leakage_power : 602.476;
    leakage_power () {
      value : 263.572;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 941.379;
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
            "0.0222855, 0.123037, 0.190432, 0.301772, 0.488124, 0.79866, 1.31619", \
            "0.0472199, 0.158047, 0.225647, 0.33716, 0.523641, 0.834265, 1.35185", \
            "0.0606937, 0.193228, 0.26084, 0.372405, 0.558954, 0.869634, 1.38726", \
            "0.0779763, 0.263914, 0.331932, 0.443465, 0.630026, 0.940748, 1.45842", \
            "0.0984504, 0.37555, 0.469077, 0.586438, 0.772889, 1.08353, 1.60117", \
            "0.120565, 0.527414, 0.67024, 0.84444, 1.05902, 1.36957, 1.88693", \
            "0.140287, 0.72236, 0.938728, 1.20553, 1.53381, 1.934, 2.45973" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0126994, 0.154135, 0.250489, 0.409844, 0.676672, 1.12139, 1.86257", \
            "0.0296213, 0.154146, 0.250497, 0.40985, 0.676675, 1.12139, 1.86258", \
            "0.0440684, 0.156881, 0.250498, 0.409857, 0.676674, 1.12139, 1.86258", \
            "0.0666835, 0.181587, 0.260572, 0.410198, 0.67668, 1.12139, 1.86258", \
            "0.102096, 0.259916, 0.320111, 0.441785, 0.681633, 1.12139, 1.86258", \
            "0.158976, 0.399377, 0.478143, 0.578969, 0.766672, 1.14637, 1.86258", \
            "0.254889, 0.617232, 0.738714, 0.885412, 1.06979, 1.35748, 1.95292" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0209722, 0.106548, 0.163796, 0.25839, 0.416724, 0.68058, 1.12032", \
            "0.0461528, 0.142634, 0.200038, 0.294755, 0.453178, 0.717092, 1.15687", \
            "0.0606729, 0.178851, 0.236228, 0.330967, 0.489423, 0.753366, 1.19316", \
            "0.0805397, 0.250503, 0.309416, 0.403991, 0.562383, 0.826312, 1.26611", \
            "0.106526, 0.361506, 0.446738, 0.551292, 0.7092, 0.972847, 1.4125", \
            "0.139661, 0.517791, 0.648387, 0.807284, 1.0026, 1.26694, 1.7058", \
            "0.181204, 0.729108, 0.928294, 1.17266, 1.47237, 1.83695, 2.29524" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0100886, 0.122819, 0.199618, 0.326632, 0.539307, 0.893765, 1.48453", \
            "0.0262292, 0.122836, 0.199627, 0.326635, 0.539309, 0.893768, 1.48453", \
            "0.0398962, 0.126862, 0.199651, 0.326642, 0.539313, 0.893769, 1.48453", \
            "0.0621902, 0.153664, 0.212702, 0.3281, 0.539317, 0.89377, 1.48453", \
            "0.0975745, 0.230937, 0.276158, 0.365103, 0.548365, 0.89377, 1.48453", \
            "0.154653, 0.363268, 0.428316, 0.509277, 0.642995, 0.929512, 1.4851", \
            "0.250637, 0.574636, 0.677004, 0.798871, 0.949391, 1.1579, 1.59967" \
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
            "0.00568441, 0.00624803, 0.00628015, 0.00630051, 0.0063132, 0.00632082, 0.00632167", \
            "0.00552913, 0.00601128, 0.00611162, 0.00618751, 0.00624068, 0.00627551, 0.00629392", \
            "0.00564073, 0.00589622, 0.00600769, 0.00610642, 0.00618342, 0.00623753, 0.00626982", \
            "0.00598861, 0.00584782, 0.00592184, 0.006015, 0.00610628, 0.00618067, 0.0062314", \
            "0.00686199, 0.00606917, 0.00602023, 0.00602489, 0.00607122, 0.00613467, 0.00619175", \
            "0.00886616, 0.00698512, 0.00668962, 0.00646172, 0.00631675, 0.00625211, 0.00623999", \
            "0.013223, 0.00956074, 0.00880586, 0.00810676, 0.00750405, 0.00704107, 0.0067274" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00115932, -0.000619842, -0.000593794, -0.00057749, -0.000567407, -0.000561354, -0.00055791", \
            "-0.00136511, -0.000823227, -0.000732816, -0.000667934, -0.000624047, -0.000595944, -0.000578573", \
            "-0.00125237, -0.00093231, -0.000823351, -0.000734608, -0.000669385, -0.000625314, -0.000597049", \
            "-0.000886916, -0.000985211, -0.000900802, -0.000809048, -0.000728146, -0.000666838, -0.000624564", \
            "2.32125e-5, -0.000758337, -0.000796536, -0.000783351, -0.000739022, -0.00068757, -0.000643556", \
            "0.00207895, 0.000224189, -8.06147e-5, -0.000311152, -0.0004565, -0.000528818, -0.000556389", \
            "0.00649237, 0.00298924, 0.00220349, 0.00146924, 0.000836549, 0.00035026, 1.26252e-5" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00609324;
      rise_capacitance : 0.00609415;
      fall_capacitance : 0.00609234;
      max_transition : 2.5074;
    }
  }
  cell (opril_buf_4) {
    area : 16.9344;
    cell_leakage_power : 1514.88;
    leakage_power () {
      value : 2031.91;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 997.856;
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
            "0.0957407, 0.208784, 0.276587, 0.388181, 0.57469, 0.885322, 1.40291", \
            "0.131555, 0.244391, 0.312257, 0.423908, 0.610456, 0.921111, 1.43871", \
            "0.167575, 0.280173, 0.348074, 0.459788, 0.646391, 0.957086, 1.47471", \
            "0.229959, 0.345356, 0.413058, 0.52469, 0.711279, 1.02199, 1.53963", \
            "0.319226, 0.445804, 0.512966, 0.623813, 0.8098, 1.12017, 1.63762", \
            "0.441129, 0.589391, 0.656302, 0.766319, 0.951375, 1.26055, 1.77707", \
            "0.603932, 0.787896, 0.857711, 0.96675, 1.15011, 1.45798, 1.97315" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0290383, 0.163549, 0.259239, 0.418342, 0.685068, 1.12972, 1.87088", \
            "0.0291181, 0.163564, 0.259244, 0.418347, 0.685071, 1.12972, 1.87088", \
            "0.0298058, 0.163603, 0.259262, 0.418354, 0.685074, 1.12973, 1.87088", \
            "0.039453, 0.164248, 0.259381, 0.41836, 0.685075, 1.12973, 1.87088", \
            "0.0574023, 0.17032, 0.262088, 0.419296, 0.685266, 1.12973, 1.87088", \
            "0.0858948, 0.187008, 0.271973, 0.424522, 0.687877, 1.13088, 1.87112", \
            "0.129887, 0.225871, 0.297941, 0.438913, 0.695752, 1.13578, 1.87379" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.108168, 0.216284, 0.274884, 0.370234, 0.529022, 0.793153, 1.23306", \
            "0.142861, 0.250852, 0.309494, 0.404876, 0.563685, 0.827828, 1.26774", \
            "0.177845, 0.285716, 0.344411, 0.439844, 0.598691, 0.862862, 1.30279", \
            "0.240099, 0.350359, 0.408999, 0.504399, 0.663244, 0.927422, 1.36736", \
            "0.328062, 0.449764, 0.508639, 0.603559, 0.761724, 1.02549, 1.46519", \
            "0.443724, 0.585651, 0.645844, 0.740772, 0.89843, 1.1612, 1.59965", \
            "0.589499, 0.762839, 0.827687, 0.923817, 1.08047, 1.34202, 1.7795" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0333368, 0.141793, 0.216625, 0.342418, 0.554589, 0.908879, 1.49956", \
            "0.0333884, 0.141825, 0.216638, 0.342424, 0.554592, 0.908882, 1.49956", \
            "0.0338323, 0.141906, 0.21667, 0.342436, 0.554596, 0.908885, 1.49956", \
            "0.0421062, 0.142964, 0.217059, 0.342528, 0.554606, 0.908885, 1.49956", \
            "0.0604434, 0.152047, 0.222198, 0.344707, 0.555185, 0.908902, 1.49956", \
            "0.0898658, 0.17273, 0.236932, 0.353923, 0.56011, 0.911192, 1.50029", \
            "0.134765, 0.213874, 0.268525, 0.374663, 0.572539, 0.918885, 1.50485" \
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
            "0.0112918, 0.0126238, 0.0127507, 0.0128295, 0.0128771, 0.012905, 0.012921", \
            "0.0111194, 0.0123234, 0.0124933, 0.0126091, 0.0126809, 0.0127225, 0.0127458", \
            "0.0110538, 0.0120977, 0.0123012, 0.0124582, 0.0125658, 0.0126328, 0.0126721", \
            "0.0111778, 0.0119271, 0.0121471, 0.0123412, 0.0124923, 0.012596, 0.0126614", \
            "0.0117713, 0.0119928, 0.0121966, 0.0124042, 0.0125898, 0.012734, 0.0128338", \
            "0.0133837, 0.0126225, 0.0127666, 0.0129479, 0.0131394, 0.0133118, 0.0134468", \
            "0.0169826, 0.0144833, 0.0145063, 0.0146047, 0.0147536, 0.0149201, 0.0150746" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0152836, 0.0165998, 0.016721, 0.0167984, 0.0168467, 0.0168758, 0.016893", \
            "0.0151062, 0.0163349, 0.0164868, 0.0165872, 0.0166501, 0.0166879, 0.01671", \
            "0.0150494, 0.0161414, 0.0163312, 0.0164683, 0.0165595, 0.0166162, 0.0166503", \
            "0.0152195, 0.0159814, 0.0162022, 0.016382, 0.0165128, 0.0165994, 0.0166535", \
            "0.0159113, 0.0160331, 0.0162506, 0.0164567, 0.0166263, 0.0167488, 0.01683", \
            "0.017634, 0.0166228, 0.0167818, 0.0169726, 0.0171591, 0.0173127, 0.017424", \
            "0.0212708, 0.018419, 0.018441, 0.0185489, 0.0187028, 0.0188605, 0.0189932" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031546;
      rise_capacitance : 0.00315516;
      fall_capacitance : 0.00315405;
      max_transition : 2.5074;
    }
  }
  cell (opril_tiehi) {
    area : 7.2576;
    cell_leakage_power : 5.11857;
    leakage_power () {
      value : 5.11857;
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
    cell_leakage_power : 3.96948;
    leakage_power () {
      value : 3.96948;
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
