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
  lu_table_template (TIMING_DELAY_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
  }
  power_lut_template (POWER_8x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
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
        cell_rise (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.0167834, 0.0204915, 0.0277494, 0.0425939, 0.0717817, 0.126996, 0.237177, 0.429871, 0.842709", \
            "0.0273487, 0.0340716, 0.0439076, 0.0591159, 0.0883706, 0.14372, 0.25402, 0.446786, 0.859671", \
            "0.0335752, 0.0426573, 0.0560497, 0.0756416, 0.105202, 0.160559, 0.270909, 0.463721, 0.876642", \
            "0.0417697, 0.0542819, 0.0731073, 0.100871, 0.138548, 0.194198, 0.304544, 0.497387, 0.910351", \
            "0.0519904, 0.0692122, 0.0956338, 0.135684, 0.190623, 0.261477, 0.372365, 0.565168, 0.978127", \
            "0.0635772, 0.0870621, 0.123705, 0.180584, 0.260932, 0.36587, 0.507553, 0.701401, 1.1142", \
            "0.074614, 0.106344, 0.15645, 0.235623, 0.350372, 0.504807, 0.716168, 0.969429, 1.38674", \
            "0.0810084, 0.123193, 0.190837, 0.299315, 0.459408, 0.680485, 0.992474, 1.37183, 1.92325" \
          );
        }
        rise_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.00903573, 0.0132881, 0.0231212, 0.0440981, 0.0860585, 0.165983, 0.325834, 0.605572, 1.20501", \
            "0.018333, 0.0223998, 0.0288236, 0.0457697, 0.086063, 0.165986, 0.325835, 0.605573, 1.20501", \
            "0.0254303, 0.0308261, 0.0390002, 0.0528945, 0.0880827, 0.16599, 0.32584, 0.605573, 1.20501", \
            "0.0364215, 0.0443305, 0.0556596, 0.0726642, 0.101051, 0.169164, 0.325847, 0.605579, 1.20502", \
            "0.0537668, 0.0650005, 0.0818713, 0.106429, 0.139995, 0.194491, 0.33133, 0.605576, 1.20501", \
            "0.0816526, 0.0976673, 0.122026, 0.158598, 0.208104, 0.27228, 0.381573, 0.618971, 1.20502", \
            "0.128331, 0.150462, 0.184954, 0.237999, 0.312061, 0.407487, 0.536731, 0.725645, 1.23097", \
            "0.210462, 0.23985, 0.287308, 0.362366, 0.469958, 0.613063, 0.806242, 1.03781, 1.44375" \
          );
        }
        cell_fall (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.015805, 0.0188114, 0.0246173, 0.0364176, 0.0596166, 0.103539, 0.191225, 0.344598, 0.67321", \
            "0.026568, 0.0324959, 0.0411287, 0.053872, 0.0771461, 0.121169, 0.208931, 0.362348, 0.690987", \
            "0.0334211, 0.0415137, 0.0533731, 0.0705432, 0.09486, 0.138884, 0.226673, 0.380116, 0.708772", \
            "0.0430027, 0.0543441, 0.0712144, 0.095832, 0.128886, 0.174244, 0.261987, 0.415431, 0.744098", \
            "0.0559842, 0.0719705, 0.0961244, 0.132158, 0.180892, 0.243092, 0.333215, 0.486521, 0.815126", \
            "0.0730494, 0.0952659, 0.129477, 0.181688, 0.254088, 0.34726, 0.471676, 0.629536, 0.957755", \
            "0.0948243, 0.125325, 0.172977, 0.247163, 0.352674, 0.491987, 0.679785, 0.902351, 1.24377", \
            "0.122399, 0.163457, 0.228745, 0.332212, 0.48247, 0.68602, 0.96772, 1.3051, 1.78999" \
          );
        }
        fall_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.00706799, 0.0100607, 0.0171741, 0.0327528, 0.0639163, 0.123277, 0.241999, 0.449762, 0.894969", \
            "0.0154901, 0.0186547, 0.0234207, 0.0350242, 0.0639261, 0.123282, 0.242001, 0.449763, 0.894969", \
            "0.0221052, 0.0264799, 0.0328491, 0.0426989, 0.0669651, 0.123296, 0.242002, 0.449765, 0.894971", \
            "0.0328946, 0.039273, 0.048366, 0.0615337, 0.0812697, 0.128339, 0.24202, 0.449772, 0.894972", \
            "0.0500138, 0.0595524, 0.073346, 0.0929341, 0.119021, 0.156424, 0.251122, 0.449766, 0.894975", \
            "0.0780071, 0.0921008, 0.112832, 0.142864, 0.182317, 0.232196, 0.307013, 0.47073, 0.894971", \
            "0.124971, 0.145189, 0.175738, 0.221051, 0.281901, 0.357965, 0.458445, 0.588412, 0.935904", \
            "0.20746, 0.235243, 0.278853, 0.3455, 0.437462, 0.55516, 0.709259, 0.889577, 1.17092" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.00704872, 0.00721642, 0.00743781, 0.00766257, 0.00782476, 0.00792004, 0.00797413, 0.00800097, 0.00801672", \
            "0.00701764, 0.00706182, 0.00716175, 0.00734255, 0.00756174, 0.0077447, 0.0078719, 0.00794229, 0.00798614", \
            "0.00717872, 0.00716181, 0.00717974, 0.00726882, 0.00743911, 0.00763173, 0.00779375, 0.00789357, 0.00795948", \
            "0.00762623, 0.0075267, 0.00743119, 0.00737709, 0.00741148, 0.00753587, 0.00769796, 0.0078237, 0.00791772", \
            "0.00871345, 0.00849006, 0.0082255, 0.00795032, 0.00773937, 0.00764991, 0.00768491, 0.00777609, 0.00787563", \
            "0.0111729, 0.0107695, 0.010239, 0.00960756, 0.0089812, 0.00846488, 0.00811309, 0.00796753, 0.00793944", \
            "0.0164484, 0.0158159, 0.014905, 0.0136988, 0.0123659, 0.0110793, 0.00991253, 0.00909752, 0.00853492", \
            "0.0274203, 0.0265231, 0.0251377, 0.0231139, 0.02062, 0.0179781, 0.0152782, 0.0130189, 0.0110142" \
          );
        }
        fall_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "-0.00178191, -0.00158197, -0.00134753, -0.00114023, -0.00100583, -0.000931637, -0.000890866, -0.000870953, -0.00085929", \
            "-0.00188366, -0.00181271, -0.00167031, -0.00145067, -0.00122919, -0.00106886, -0.000966711, -0.000912829, -0.000880084", \
            "-0.00174843, -0.00174683, -0.00169551, -0.00155586, -0.00135218, -0.00116468, -0.00102714, -0.000948825, -0.000899267", \
            "-0.00132719, -0.00141617, -0.00148998, -0.00150275, -0.00141293, -0.00125792, -0.00110319, -0.00099954, -0.000928075", \
            "-0.000265037, -0.000487064, -0.000743595, -0.000993628, -0.00115549, -0.00118439, -0.00111471, -0.00102788, -0.000950969", \
            "0.00217195, 0.00176078, 0.00122115, 0.000589976, -9.13405e-6, -0.000467001, -0.000743384, -0.00084592, -0.000871169", \
            "0.00742915, 0.00677921, 0.00584256, 0.00460295, 0.0032526, 0.00199393, 0.000906962, 0.000186696, -0.000303566", \
            "0.0183894, 0.0174646, 0.0160351, 0.0139452, 0.0113696, 0.00867453, 0.00600426, 0.00385175, 0.00200704" \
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
        cell_rise (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0611632, 0.0683236, 0.0775988, 0.0939706, 0.123949, 0.179518, 0.289881, 0.48266, 0.895546", \
            "0.0786005, 0.0857337, 0.0949571, 0.111275, 0.141249, 0.196863, 0.307271, 0.500073, 0.912972", \
            "0.0961916, 0.10327, 0.112453, 0.128722, 0.158676, 0.214315, 0.324771, 0.517606, 0.930527", \
            "0.127011, 0.134769, 0.144395, 0.160752, 0.190539, 0.246072, 0.356514, 0.54937, 0.96231", \
            "0.172011, 0.181388, 0.192718, 0.210504, 0.240612, 0.295768, 0.405763, 0.598432, 1.01128", \
            "0.234344, 0.24567, 0.259718, 0.280752, 0.312578, 0.367494, 0.476916, 0.668908, 1.08124", \
            "0.31842, 0.331611, 0.348959, 0.375374, 0.412298, 0.468402, 0.576702, 0.767874, 1.17929", \
            "0.431239, 0.445962, 0.466706, 0.500006, 0.54662, 0.609731, 0.718175, 0.908051, 1.31821" \
          );
        }
        rise_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0181261, 0.0234596, 0.0322097, 0.0514376, 0.0919546, 0.171207, 0.330865, 0.610543, 1.20995", \
            "0.0181859, 0.0235365, 0.0322768, 0.0514843, 0.0919664, 0.171211, 0.330867, 0.610544, 1.20995", \
            "0.0185981, 0.0238486, 0.0325334, 0.0516042, 0.0920008, 0.17122, 0.330867, 0.610546, 1.20995", \
            "0.0231913, 0.0276372, 0.0351656, 0.0529634, 0.092352, 0.171269, 0.330881, 0.610547, 1.20995", \
            "0.0319253, 0.0365722, 0.043533, 0.0590699, 0.0954522, 0.172216, 0.331023, 0.610544, 1.20995", \
            "0.0459494, 0.0510143, 0.0582914, 0.0719988, 0.103726, 0.176138, 0.332493, 0.61109, 1.20995", \
            "0.0675027, 0.0728797, 0.081208, 0.0953367, 0.122235, 0.186188, 0.336697, 0.613303, 1.21094", \
            "0.100791, 0.10611, 0.115443, 0.132159, 0.158568, 0.211866, 0.34886, 0.619013, 1.21411" \
          );
        }
        cell_fall (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0712114, 0.0787946, 0.0883278, 0.103988, 0.130112, 0.175588, 0.26398, 0.417673, 0.746469", \
            "0.0877158, 0.0952676, 0.104757, 0.120393, 0.146538, 0.192043, 0.280456, 0.434161, 0.762963", \
            "0.104494, 0.111994, 0.121447, 0.137069, 0.163235, 0.208776, 0.297222, 0.450946, 0.779761", \
            "0.135102, 0.142973, 0.152655, 0.168379, 0.194583, 0.240133, 0.328589, 0.482327, 0.811154", \
            "0.179537, 0.188681, 0.199843, 0.217175, 0.24443, 0.290243, 0.378324, 0.531825, 0.860522", \
            "0.238751, 0.249492, 0.262954, 0.283245, 0.31298, 0.359893, 0.448057, 0.601062, 0.928981", \
            "0.314342, 0.326728, 0.343, 0.367899, 0.402642, 0.452624, 0.541085, 0.693411, 1.02078", \
            "0.408302, 0.422206, 0.441539, 0.472452, 0.515699, 0.573537, 0.665475, 0.817452, 1.14356" \
          );
        }
        fall_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0211597, 0.0260184, 0.0333144, 0.0479344, 0.0772141, 0.13459, 0.252107, 0.459528, 0.904627", \
            "0.0212037, 0.0260691, 0.0333871, 0.0479841, 0.077236, 0.134597, 0.252108, 0.459529, 0.904628", \
            "0.0213597, 0.0262441, 0.0335487, 0.04812, 0.0772947, 0.134612, 0.252116, 0.459532, 0.904629", \
            "0.0248883, 0.0291135, 0.0357653, 0.0493282, 0.077851, 0.134771, 0.25215, 0.459534, 0.904633", \
            "0.0341863, 0.0382499, 0.0444139, 0.0565942, 0.0826889, 0.137027, 0.252696, 0.459559, 0.904633", \
            "0.048935, 0.0531521, 0.0593269, 0.0705721, 0.0937202, 0.144223, 0.256246, 0.460908, 0.90481", \
            "0.071385, 0.0756166, 0.0823349, 0.0938366, 0.114461, 0.158814, 0.264139, 0.465187, 0.906904", \
            "0.105378, 0.10952, 0.116885, 0.130154, 0.15093, 0.189254, 0.282967, 0.475037, 0.912184" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0140737, 0.014354, 0.0147479, 0.0152576, 0.0156882, 0.0159474, 0.0160865, 0.0161509, 0.0161868", \
            "0.0139112, 0.0141539, 0.0144795, 0.01492, 0.0153596, 0.01568, 0.0158731, 0.0159654, 0.0160162", \
            "0.0138649, 0.0140289, 0.0142837, 0.0146678, 0.0151029, 0.0154707, 0.0157244, 0.0158569, 0.0159332", \
            "0.0140459, 0.014071, 0.014215, 0.0145019, 0.0148916, 0.0152825, 0.0156015, 0.0157912, 0.0159092", \
            "0.0147789, 0.0145462, 0.0145233, 0.0146588, 0.014944, 0.0153041, 0.0156614, 0.0159117, 0.0160861", \
            "0.0167437, 0.0160109, 0.0156774, 0.0155657, 0.0156623, 0.015914, 0.0162467, 0.0165328, 0.0167663", \
            "0.0210639, 0.0196092, 0.0186416, 0.0180797, 0.0178587, 0.0178909, 0.0181018, 0.018363, 0.0186299", \
            "0.0297414, 0.0275477, 0.0255377, 0.0240241, 0.0232208, 0.0228581, 0.0227982, 0.0229277, 0.023156" \
          );
        }
        fall_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0191606, 0.0193915, 0.0197962, 0.0203061, 0.0207106, 0.0209507, 0.0210842, 0.021149, 0.0211866", \
            "0.0189976, 0.0191927, 0.0195372, 0.0200072, 0.0204358, 0.0207193, 0.0208847, 0.020966, 0.021013", \
            "0.018954, 0.0190804, 0.0193572, 0.0197831, 0.0202294, 0.0205651, 0.0207788, 0.0208887, 0.0209537", \
            "0.0191969, 0.0191572, 0.019306, 0.0196329, 0.0200577, 0.0204404, 0.020719, 0.0208742, 0.0209697", \
            "0.0201125, 0.019735, 0.0196627, 0.0198132, 0.0201412, 0.0205221, 0.0208551, 0.021064, 0.0212011", \
            "0.0223298, 0.0214071, 0.0209207, 0.0207643, 0.0208896, 0.0211801, 0.0215174, 0.0217702, 0.0219548", \
            "0.0268856, 0.0253064, 0.0240948, 0.0233578, 0.0231157, 0.0231874, 0.0234313, 0.0236838, 0.0239053", \
            "0.0357128, 0.0335161, 0.0313194, 0.0294642, 0.028512, 0.0281576, 0.0281483, 0.0283029, 0.0285118" \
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
