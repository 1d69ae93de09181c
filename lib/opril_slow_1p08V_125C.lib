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
            "0.0220978, 0.122815, 0.190208, 0.301547, 0.487898, 0.798433, 1.31596", \
            "0.0468975, 0.15784, 0.225434, 0.336942, 0.523419, 0.834041, 1.35163", \
            "0.0602573, 0.193029, 0.260635, 0.372194, 0.558736, 0.869413, 1.38704", \
            "0.0773872, 0.263714, 0.331737, 0.443261, 0.629815, 0.940531, 1.4582", \
            "0.0976789, 0.375289, 0.468862, 0.586244, 0.772688, 1.08332, 1.60095", \
            "0.119567, 0.527064, 0.669956, 0.844207, 1.05883, 1.36937, 1.88672", \
            "0.138989, 0.721886, 0.938346, 1.20522, 1.53356, 1.93379, 2.45953" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0125684, 0.154002, 0.250356, 0.409712, 0.67654, 1.12125, 1.86244", \
            "0.0295039, 0.154015, 0.250365, 0.409716, 0.676542, 1.12125, 1.86244", \
            "0.0439338, 0.156775, 0.250362, 0.409724, 0.676543, 1.12126, 1.86244", \
            "0.0664467, 0.181531, 0.260474, 0.410074, 0.676546, 1.12126, 1.86244", \
            "0.101713, 0.259869, 0.320063, 0.441704, 0.681519, 1.12126, 1.86244", \
            "0.158431, 0.399293, 0.478093, 0.578933, 0.766603, 1.14627, 1.86245", \
            "0.254109, 0.617064, 0.738608, 0.885349, 1.06975, 1.35742, 1.95283" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0208073, 0.106356, 0.163603, 0.258196, 0.41653, 0.680385, 1.12012", \
            "0.0458511, 0.142454, 0.199853, 0.294566, 0.452986, 0.716899, 1.15667", \
            "0.0602771, 0.178678, 0.236049, 0.330782, 0.489234, 0.753174, 1.19297", \
            "0.0800099, 0.250321, 0.309246, 0.403814, 0.5622, 0.826124, 1.26592", \
            "0.105811, 0.361269, 0.446542, 0.551125, 0.709024, 0.972666, 1.41231", \
            "0.138702, 0.517473, 0.648129, 0.807074, 1.00242, 1.26677, 1.70562", \
            "0.179947, 0.728675, 0.927946, 1.17238, 1.47214, 1.83676, 2.29507" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0099832, 0.122714, 0.199513, 0.326527, 0.539202, 0.89366, 1.48442", \
            "0.0261488, 0.12273, 0.19952, 0.326529, 0.539203, 0.893662, 1.48443", \
            "0.0397665, 0.126787, 0.199549, 0.326534, 0.539209, 0.893663, 1.48443", \
            "0.0619893, 0.153632, 0.212636, 0.328009, 0.539211, 0.893665, 1.48443", \
            "0.097237, 0.230916, 0.276142, 0.365054, 0.548283, 0.893664, 1.48443", \
            "0.154145, 0.363209, 0.42829, 0.509268, 0.642958, 0.92944, 1.485", \
            "0.249907, 0.574507, 0.67693, 0.798834, 0.949374, 1.15788, 1.59961" \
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
            "0.00562863, 0.0061832, 0.00621473, 0.00623471, 0.00624716, 0.00625464, 0.00625541", \
            "0.00547933, 0.00595103, 0.00604945, 0.00612389, 0.00617604, 0.0062102, 0.00622819", \
            "0.00559252, 0.00583874, 0.00594785, 0.00604456, 0.00612, 0.00617303, 0.0062046", \
            "0.00594227, 0.00579342, 0.00586508, 0.00595581, 0.00604492, 0.0061176, 0.00616714", \
            "0.00681822, 0.00601748, 0.00596661, 0.00596897, 0.0060128, 0.00607394, 0.00612916", \
            "0.00882592, 0.00693558, 0.00663859, 0.00640888, 0.00626168, 0.00619454, 0.00617999", \
            "0.013187, 0.00951311, 0.00875689, 0.00805634, 0.00745192, 0.00698683, 0.00667072" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00117296, -0.000641831, -0.000616252, -0.000600244, -0.000590346, -0.000584406, -0.00058103", \
            "-0.00137179, -0.000841217, -0.000752532, -0.000688893, -0.000645848, -0.000618287, -0.000601255", \
            "-0.00125723, -0.000947612, -0.000840952, -0.000754049, -0.00069017, -0.000647005, -0.000619324", \
            "-0.000889848, -0.000997173, -0.000915348, -0.000826033, -0.000747147, -0.000687323, -0.00064606", \
            "2.26748e-5, -0.000767103, -0.000807584, -0.000796999, -0.000755255, -0.000705999, -0.000663639", \
            "0.00208145, 0.000217954, -8.85863e-5, -0.000321285, -0.000469211, -0.0005442, -0.000574141", \
            "0.0064985, 0.00298511, 0.0021979, 0.001462, 0.000827275, 0.000338502, -1.83799e-6" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0060491;
      rise_capacitance : 0.00605001;
      fall_capacitance : 0.00604819;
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
            "0.0976158, 0.210881, 0.278716, 0.390336, 0.576864, 0.887508, 1.4051", \
            "0.133367, 0.246416, 0.314309, 0.425986, 0.612555, 0.923225, 1.44084", \
            "0.169398, 0.282203, 0.350135, 0.461866, 0.648491, 0.959203, 1.47684", \
            "0.232316, 0.347792, 0.415528, 0.527181, 0.713797, 1.02452, 1.54218", \
            "0.32244, 0.44915, 0.516376, 0.627251, 0.81327, 1.12366, 1.64114", \
            "0.445576, 0.594078, 0.661078, 0.771156, 0.956274, 1.26549, 1.78203", \
            "0.609976, 0.794399, 0.864393, 0.973535, 1.15696, 1.46489, 1.98013" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0295065, 0.163885, 0.259542, 0.418633, 0.685355, 1.13001, 1.87116", \
            "0.029633, 0.163908, 0.259551, 0.418637, 0.685356, 1.13001, 1.87116", \
            "0.0303837, 0.163953, 0.259562, 0.418641, 0.685361, 1.13001, 1.87116", \
            "0.0397294, 0.164586, 0.259669, 0.418652, 0.685359, 1.13001, 1.87116", \
            "0.0576199, 0.170707, 0.26242, 0.419604, 0.685549, 1.13001, 1.87116", \
            "0.0861176, 0.187467, 0.272391, 0.424901, 0.688217, 1.1312, 1.87141", \
            "0.130118, 0.226468, 0.29853, 0.439394, 0.696127, 1.13616, 1.87415" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.1103, 0.218783, 0.277445, 0.372831, 0.531641, 0.795786, 1.2357", \
            "0.144919, 0.25327, 0.311973, 0.407391, 0.566224, 0.830384, 1.27031", \
            "0.179909, 0.288131, 0.346884, 0.442353, 0.601227, 0.865416, 1.30536", \
            "0.242671, 0.353128, 0.411831, 0.507275, 0.66615, 0.930351, 1.37031", \
            "0.331527, 0.453486, 0.512466, 0.607439, 0.765652, 1.02945, 1.46917", \
            "0.448494, 0.590768, 0.651108, 0.746148, 0.903895, 1.16673, 1.60521", \
            "0.595936, 0.769807, 0.834882, 0.931199, 1.08796, 1.34959, 1.78716" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0338426, 0.142245, 0.217016, 0.342754, 0.554896, 0.909179, 1.49986", \
            "0.0339042, 0.142281, 0.217029, 0.34276, 0.554899, 0.909181, 1.49986", \
            "0.0341718, 0.142352, 0.217055, 0.342762, 0.554903, 0.909181, 1.49986", \
            "0.0423346, 0.143383, 0.217439, 0.342857, 0.554911, 0.909182, 1.49986", \
            "0.0605944, 0.152484, 0.222621, 0.345066, 0.555493, 0.909199, 1.49986", \
            "0.0900559, 0.173257, 0.237458, 0.354398, 0.560516, 0.911548, 1.50061", \
            "0.135003, 0.214547, 0.269249, 0.375291, 0.573037, 0.919326, 1.50526" \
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
            "0.0113894, 0.0127522, 0.0128944, 0.0129856, 0.0130421, 0.0130761, 0.013096", \
            "0.0112082, 0.0124374, 0.0126186, 0.012746, 0.0128282, 0.0128778, 0.0129067", \
            "0.0111412, 0.0122047, 0.0124167, 0.0125836, 0.0127016, 0.0127775, 0.0128238", \
            "0.0112626, 0.0120272, 0.0122529, 0.0124545, 0.0126146, 0.0127277, 0.0128013", \
            "0.0118496, 0.0120875, 0.012295, 0.0125076, 0.0127, 0.0128523, 0.0129606", \
            "0.0134491, 0.0127129, 0.012859, 0.0130434, 0.0132392, 0.0134174, 0.0135597", \
            "0.0170323, 0.0145692, 0.0145925, 0.0146922, 0.0148435, 0.0150136, 0.015173" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.01564, 0.016994, 0.0171291, 0.0172171, 0.0172727, 0.0173067, 0.017327", \
            "0.0154521, 0.0167116, 0.016876, 0.0169877, 0.0170597, 0.0171039, 0.0171303", \
            "0.0153928, 0.0165099, 0.0167102, 0.0168581, 0.016959, 0.0170233, 0.0170629", \
            "0.0155601, 0.0163421, 0.0165704, 0.0167595, 0.0169002, 0.0169956, 0.0170566", \
            "0.0162459, 0.0163881, 0.0166105, 0.0168233, 0.0170013, 0.0171328, 0.0172221", \
            "0.0179584, 0.0169735, 0.017135, 0.0173299, 0.0175223, 0.0176833, 0.0178028", \
            "0.0215835, 0.0187653, 0.0187877, 0.0188973, 0.0190543, 0.0192168, 0.019356" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00342848;
      rise_capacitance : 0.0034291;
      fall_capacitance : 0.00342787;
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
