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
            "0.0962781, 0.209404, 0.277215, 0.388815, 0.575327, 0.885961, 1.40355", \
            "0.13208, 0.244998, 0.312872, 0.42453, 0.611081, 0.921738, 1.43934", \
            "0.168105, 0.280781, 0.348693, 0.460412, 0.647018, 0.957716, 1.47534", \
            "0.230654, 0.346067, 0.413782, 0.52542, 0.712015, 1.02273, 1.54037", \
            "0.32021, 0.44678, 0.513949, 0.624797, 0.810786, 1.12116, 1.63861", \
            "0.442566, 0.590786, 0.6577, 0.767712, 0.952764, 1.26193, 1.77844", \
            "0.606015, 0.789892, 0.859719, 0.968742, 1.15208, 1.45993, 1.97509" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0292445, 0.163715, 0.259395, 0.418494, 0.685217, 1.12987, 1.87102", \
            "0.029306, 0.163729, 0.259399, 0.418498, 0.68522, 1.12987, 1.87103", \
            "0.030056, 0.16376, 0.25942, 0.418501, 0.685224, 1.12987, 1.87103", \
            "0.0396842, 0.164421, 0.259537, 0.418506, 0.685225, 1.12987, 1.87103", \
            "0.0576693, 0.170515, 0.262246, 0.419443, 0.685417, 1.12987, 1.87103", \
            "0.0863486, 0.187287, 0.272213, 0.424717, 0.688043, 1.13104, 1.87127", \
            "0.130572, 0.226317, 0.298335, 0.439223, 0.695978, 1.13597, 1.87396" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.108788, 0.217028, 0.275649, 0.371012, 0.529807, 0.793943, 1.23385", \
            "0.143468, 0.251581, 0.310243, 0.40564, 0.564455, 0.828604, 1.26852", \
            "0.178452, 0.286445, 0.345161, 0.440607, 0.599464, 0.863639, 1.30357", \
            "0.240863, 0.351178, 0.409842, 0.505258, 0.664112, 0.928297, 1.36824", \
            "0.32914, 0.450861, 0.509759, 0.604687, 0.762862, 1.02663, 1.46633", \
            "0.445287, 0.587184, 0.647401, 0.742344, 0.900004, 1.16277, 1.60121", \
            "0.591729, 0.764986, 0.829864, 0.92601, 1.08266, 1.34419, 1.78167" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0335925, 0.142044, 0.216864, 0.342643, 0.554805, 0.909092, 1.49977", \
            "0.033659, 0.142068, 0.216871, 0.342646, 0.554806, 0.909094, 1.49977", \
            "0.0340618, 0.142151, 0.216904, 0.34266, 0.554814, 0.909097, 1.49977", \
            "0.0423057, 0.143198, 0.217289, 0.342752, 0.554824, 0.909097, 1.49977", \
            "0.0607275, 0.152298, 0.22244, 0.344937, 0.555403, 0.909116, 1.49977", \
            "0.0903631, 0.173103, 0.237276, 0.354213, 0.560366, 0.911416, 1.5005", \
            "0.135523, 0.214425, 0.269049, 0.375101, 0.572891, 0.919181, 1.5051" \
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
            "0.0113648, 0.01271, 0.0128387, 0.0129188, 0.0129671, 0.0129954, 0.0130117", \
            "0.0111907, 0.012407, 0.012579, 0.0126962, 0.0127689, 0.0128109, 0.0128344", \
            "0.0111232, 0.0121783, 0.0123841, 0.0125429, 0.0126518, 0.0127195, 0.0127593", \
            "0.011245, 0.012004, 0.0122264, 0.0124227, 0.0125755, 0.0126805, 0.0127466", \
            "0.0118373, 0.012066, 0.0122721, 0.012482, 0.0126698, 0.0128157, 0.0129167", \
            "0.013451, 0.0126924, 0.0128385, 0.013022, 0.0132158, 0.0133902, 0.0135269", \
            "0.0170557, 0.0145503, 0.0145746, 0.0146748, 0.0148258, 0.0149945, 0.0151509" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.015387, 0.016716, 0.016839, 0.0169176, 0.0169666, 0.0169962, 0.0170136", \
            "0.0152076, 0.0164487, 0.0166024, 0.016704, 0.0167678, 0.016806, 0.0168284", \
            "0.0151491, 0.0162525, 0.0164446, 0.0165832, 0.0166754, 0.0167328, 0.0167674", \
            "0.0153171, 0.0160891, 0.0163123, 0.0164941, 0.0166265, 0.0167141, 0.0167689", \
            "0.0160085, 0.0161372, 0.0163572, 0.0165657, 0.0167373, 0.0168613, 0.0169435", \
            "0.0177339, 0.0167235, 0.0168847, 0.0170779, 0.0172668, 0.0174223, 0.017535", \
            "0.0213778, 0.0185169, 0.0185403, 0.0186502, 0.0188063, 0.0189661, 0.0191007" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319082;
      rise_capacitance : 0.00319139;
      fall_capacitance : 0.00319026;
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
