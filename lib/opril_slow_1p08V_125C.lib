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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222429, 0.0722426, 0.106079, 0.161845, 0.255085, 0.410394, 0.669184", \
            "0.0471836, 0.107032, 0.14103, 0.196998, 0.290424, 0.445875, 0.704765", \
            "0.0606735, 0.142167, 0.176234, 0.232184, 0.325655, 0.481169, 0.740118", \
            "0.0779871, 0.198704, 0.244761, 0.303316, 0.396724, 0.552235, 0.81122", \
            "0.0985083, 0.276785, 0.346625, 0.432785, 0.539706, 0.695153, 0.954028", \
            "0.120686, 0.377783, 0.483377, 0.614869, 0.777767, 0.977275, 1.24017", \
            "0.14049, 0.501294, 0.656596, 0.854465, 1.10333, 1.40907, 1.78186" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012734, 0.0819043, 0.130082, 0.209759, 0.343173, 0.565529, 0.936123", \
            "0.0296773, 0.0833357, 0.130093, 0.209768, 0.343175, 0.565533, 0.936125", \
            "0.044142, 0.0954623, 0.135192, 0.209976, 0.343189, 0.565535, 0.936129", \
            "0.0667727, 0.134325, 0.164467, 0.225629, 0.3457, 0.565535, 0.936126", \
            "0.102215, 0.20507, 0.243653, 0.293806, 0.388018, 0.578068, 0.936129", \
            "0.159137, 0.31622, 0.37525, 0.447527, 0.539206, 0.683274, 0.981287", \
            "0.255105, 0.486729, 0.579304, 0.69201, 0.82932, 0.998806, 1.22959" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209329, 0.0634159, 0.0921423, 0.139509, 0.218721, 0.350678, 0.570565", \
            "0.0461217, 0.0993177, 0.128183, 0.175704, 0.255052, 0.387107, 0.607061", \
            "0.0606574, 0.134938, 0.164437, 0.211901, 0.291257, 0.423342, 0.643327", \
            "0.0805518, 0.191115, 0.233093, 0.285193, 0.364333, 0.496323, 0.716279", \
            "0.106582, 0.271286, 0.335112, 0.413691, 0.510992, 0.643294, 0.862901", \
            "0.139778, 0.380334, 0.47743, 0.597802, 0.74651, 0.928249, 1.15738", \
            "0.181401, 0.523759, 0.66827, 0.850872, 1.07916, 1.35857, 1.69844" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101159, 0.0652482, 0.103648, 0.167155, 0.273492, 0.450721, 0.746103", \
            "0.0262842, 0.0673632, 0.103666, 0.167164, 0.273498, 0.450725, 0.746106", \
            "0.0399635, 0.0804697, 0.110255, 0.167967, 0.27351, 0.450726, 0.746107", \
            "0.062277, 0.118844, 0.1414, 0.186275, 0.278081, 0.45073, 0.746108", \
            "0.0976902, 0.18584, 0.217707, 0.257902, 0.325121, 0.468634, 0.746419", \
            "0.154812, 0.293437, 0.343144, 0.403176, 0.477996, 0.582397, 0.803646", \
            "0.250851, 0.462477, 0.542352, 0.637832, 0.752499, 0.89182, 1.06795" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0056475, 0.00613069, 0.00618483, 0.00622138, 0.00624516, 0.00626002, 0.00626876", \
            "0.00549427, 0.00581156, 0.00592729, 0.00603234, 0.00611618, 0.00617617, 0.00621597", \
            "0.00560607, 0.00572146, 0.00581593, 0.00592446, 0.00602802, 0.00611197, 0.00617257", \
            "0.00595396, 0.00576823, 0.00579098, 0.00585086, 0.00593795, 0.00603036, 0.00610988", \
            "0.00682711, 0.00617144, 0.0060618, 0.00599349, 0.00597735, 0.00600919, 0.00606722", \
            "0.00883073, 0.00740587, 0.00706556, 0.00675396, 0.00649671, 0.00631901, 0.00622574", \
            "0.0131867, 0.0105497, 0.0097984, 0.00904084, 0.0083125, 0.00766736, 0.00714995" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00111755, -0.000646713, -0.000601498, -0.00057166, -0.000552533, -0.000540698, -0.000533518", \
            "-0.00132061, -0.000942335, -0.000826581, -0.000729628, -0.000656753, -0.000606697, -0.000574156", \
            "-0.00120761, -0.00104311, -0.000936121, -0.000826133, -0.000730492, -0.000658071, -0.000607936", \
            "-0.000842114, -0.00100733, -0.000969018, -0.000895874, -0.000805935, -0.000721316, -0.000654186", \
            "6.78145e-5, -0.000582253, -0.000689226, -0.000748701, -0.000754546, -0.000720608, -0.000671424", \
            "0.00212308, 0.000739975, 0.00038822, 6.55911e-5, -0.000197039, -0.000375131, -0.000472779", \
            "0.00653579, 0.00407267, 0.00331401, 0.00253017, 0.00176662, 0.0010886, 0.000545837" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00605917;
      rise_capacitance : 0.00606009;
      fall_capacitance : 0.00605826;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100596, 0.135069, 0.153774, 0.182902, 0.23031, 0.308462, 0.438174", \
            "0.136399, 0.170719, 0.189367, 0.218481, 0.26592, 0.344131, 0.473894", \
            "0.172501, 0.206642, 0.225251, 0.254333, 0.301778, 0.380035, 0.509858", \
            "0.236461, 0.273336, 0.292033, 0.320923, 0.368131, 0.446245, 0.576028", \
            "0.328554, 0.373862, 0.394517, 0.424383, 0.471491, 0.548997, 0.677974", \
            "0.454582, 0.512538, 0.537808, 0.571323, 0.619812, 0.696818, 0.824984", \
            "0.623017, 0.695905, 0.728918, 0.770939, 0.826052, 0.904873, 1.03169" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304674, 0.0608024, 0.0829424, 0.120998, 0.186451, 0.297005, 0.482075", \
            "0.0305691, 0.060934, 0.0830325, 0.12104, 0.186468, 0.297012, 0.482078", \
            "0.0310927, 0.0612129, 0.0832204, 0.121133, 0.186497, 0.297011, 0.482078", \
            "0.0402531, 0.0657442, 0.0859772, 0.122451, 0.186891, 0.297088, 0.482088", \
            "0.05829, 0.0821046, 0.099281, 0.131602, 0.191935, 0.299101, 0.4827", \
            "0.0870491, 0.11255, 0.12736, 0.154152, 0.20708, 0.307759, 0.487108", \
            "0.131487, 0.161318, 0.176894, 0.200402, 0.243482, 0.330901, 0.499519" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11374, 0.14989, 0.168185, 0.195174, 0.237111, 0.304462, 0.415184", \
            "0.148417, 0.184415, 0.202693, 0.229698, 0.271671, 0.339061, 0.449812", \
            "0.18346, 0.219288, 0.237553, 0.264577, 0.306589, 0.374031, 0.48483", \
            "0.247199, 0.284761, 0.303189, 0.330255, 0.372252, 0.43967, 0.550466", \
            "0.338173, 0.382828, 0.403344, 0.432067, 0.474948, 0.542429, 0.652565", \
            "0.458243, 0.513581, 0.538128, 0.570649, 0.616234, 0.684726, 0.794823", \
            "0.609923, 0.6783, 0.709406, 0.749275, 0.801574, 0.874075, 0.984767" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0349649, 0.0620794, 0.0799107, 0.109608, 0.160393, 0.246992, 0.393507", \
            "0.0349961, 0.0621977, 0.079997, 0.109672, 0.160421, 0.246997, 0.393512", \
            "0.0353368, 0.0624626, 0.0801894, 0.109783, 0.160475, 0.247021, 0.393513", \
            "0.0429179, 0.0664052, 0.0829475, 0.11134, 0.1612, 0.247275, 0.393574", \
            "0.0613481, 0.083186, 0.0976951, 0.123104, 0.16914, 0.251378, 0.395115", \
            "0.091083, 0.113341, 0.126208, 0.148112, 0.188733, 0.26496, 0.403245", \
            "0.136538, 0.161484, 0.174562, 0.194266, 0.228473, 0.294381, 0.421908" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012287, 0.0130095, 0.0132781, 0.0135248, 0.0137182, 0.0138514, 0.0139364", \
            "0.0121176, 0.0127314, 0.0129659, 0.0132086, 0.0134292, 0.013601, 0.0137187", \
            "0.0120515, 0.0125247, 0.0127326, 0.0129667, 0.0132031, 0.0134102, 0.0135681", \
            "0.012169, 0.0124217, 0.0125845, 0.0127886, 0.0130193, 0.0132479, 0.0134458", \
            "0.0127509, 0.0126362, 0.012726, 0.0128696, 0.0130608, 0.0132792, 0.0134961", \
            "0.0143455, 0.0135365, 0.0135066, 0.0135454, 0.0136527, 0.0138169, 0.0140143", \
            "0.0179296, 0.0158897, 0.0156408, 0.0154992, 0.0154563, 0.0155045, 0.0156258" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156471, 0.0163719, 0.0166412, 0.0168798, 0.0170639, 0.017191, 0.0172735", \
            "0.0154701, 0.0160955, 0.0163473, 0.0165945, 0.0168041, 0.0169585, 0.0170617", \
            "0.0154105, 0.0158957, 0.0161261, 0.0163758, 0.0166119, 0.0168037, 0.0169419", \
            "0.0155716, 0.0157894, 0.0159709, 0.0161972, 0.0164423, 0.0166688, 0.0168506", \
            "0.0162537, 0.0160102, 0.0161023, 0.0162611, 0.0164723, 0.0167025, 0.0169149", \
            "0.0179649, 0.0169338, 0.0168739, 0.0169057, 0.0170233, 0.0172034, 0.0174083", \
            "0.0215955, 0.0193453, 0.0190113, 0.0188181, 0.0187564, 0.0188083, 0.01894" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00325291;
      rise_capacitance : 0.00325349;
      fall_capacitance : 0.00325233;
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
