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
            "0.0614805, 0.133825, 0.177126, 0.248361, 0.367394, 0.565629, 0.895929", \
            "0.0965051, 0.168556, 0.211918, 0.283221, 0.40231, 0.600582, 0.930906", \
            "0.127414, 0.200432, 0.243719, 0.31501, 0.43411, 0.632399, 0.962737", \
            "0.172556, 0.250577, 0.293563, 0.364485, 0.483374, 0.681554, 1.01183", \
            "0.235095, 0.322803, 0.365513, 0.436024, 0.554444, 0.752049, 1.08198", \
            "0.319498, 0.423467, 0.466735, 0.536465, 0.654042, 0.851079, 1.1803", \
            "0.432762, 0.560252, 0.608345, 0.678728, 0.795269, 0.991266, 1.31958" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0182522, 0.10543, 0.167319, 0.270248, 0.442817, 0.730508, 1.21004", \
            "0.0187276, 0.105471, 0.167329, 0.270255, 0.442819, 0.730511, 1.21004", \
            "0.0233496, 0.105738, 0.167391, 0.270268, 0.442823, 0.730515, 1.21004", \
            "0.0320384, 0.108208, 0.168393, 0.27056, 0.442837, 0.730515, 1.21004", \
            "0.0461761, 0.115418, 0.172462, 0.272582, 0.443816, 0.730874, 1.21004", \
            "0.0678795, 0.132203, 0.182865, 0.278089, 0.446869, 0.7327, 1.21104", \
            "0.101363, 0.16717, 0.209185, 0.293989, 0.455157, 0.737613, 1.21423" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0715955, 0.138507, 0.173834, 0.230994, 0.326004, 0.483956, 0.746967", \
            "0.104872, 0.171636, 0.207011, 0.264214, 0.359254, 0.517226, 0.780251", \
            "0.135545, 0.203018, 0.238402, 0.295614, 0.390667, 0.54865, 0.811683", \
            "0.180134, 0.253124, 0.28865, 0.345593, 0.440398, 0.598234, 0.861181", \
            "0.239581, 0.322263, 0.358496, 0.41561, 0.510202, 0.667428, 0.92985", \
            "0.315512, 0.413142, 0.45147, 0.509083, 0.60316, 0.759963, 1.02194", \
            "0.40992, 0.528545, 0.572555, 0.633407, 0.727986, 0.884089, 1.14509" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.021322, 0.0869939, 0.131837, 0.20739, 0.335126, 0.548663, 0.904758", \
            "0.0215254, 0.0870478, 0.131863, 0.207403, 0.335131, 0.548664, 0.904759", \
            "0.0249835, 0.0875095, 0.132053, 0.207454, 0.335142, 0.548666, 0.904764", \
            "0.0343296, 0.0917402, 0.13438, 0.208394, 0.335307, 0.548674, 0.904764", \
            "0.0491498, 0.102028, 0.14176, 0.213015, 0.337651, 0.549636, 0.904941", \
            "0.0717877, 0.121714, 0.156689, 0.222742, 0.343586, 0.553307, 0.907053", \
            "0.105972, 0.157674, 0.187641, 0.245376, 0.357694, 0.56144, 0.91237" \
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
            "0.0141629, 0.015865, 0.0160482, 0.0161633, 0.016233, 0.0162741, 0.0162982", \
            "0.0139503, 0.0152929, 0.0155615, 0.0157653, 0.0159037, 0.0159898, 0.0160411", \
            "0.0141288, 0.0150768, 0.0153672, 0.0156173, 0.0158069, 0.0159346, 0.0160147", \
            "0.0148605, 0.0151112, 0.0153841, 0.0156559, 0.0158914, 0.0160687, 0.0161889", \
            "0.0168271, 0.015794, 0.0159919, 0.0162352, 0.0164846, 0.0167013, 0.0168657", \
            "0.0211544, 0.0179294, 0.0179705, 0.018111, 0.0183136, 0.0185309, 0.0187246", \
            "0.0298452, 0.0231884, 0.0229454, 0.0228702, 0.0229277, 0.0230697, 0.0232445" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.019288, 0.0209188, 0.0210887, 0.0211984, 0.0212673, 0.0213093, 0.0213348", \
            "0.0190773, 0.0204526, 0.0206948, 0.0208676, 0.0209823, 0.0210541, 0.0210981", \
            "0.0193176, 0.0202832, 0.0205642, 0.0207859, 0.0209438, 0.0210473, 0.0211122", \
            "0.0202333, 0.0203546, 0.0206404, 0.0208993, 0.0211037, 0.0212474, 0.0213414", \
            "0.0224544, 0.0210693, 0.0212956, 0.0215485, 0.0217814, 0.021964, 0.0220922", \
            "0.0270195, 0.0232315, 0.0233042, 0.0234734, 0.0236831, 0.0238813, 0.0240387", \
            "0.0358615, 0.0285125, 0.0282825, 0.0282444, 0.0283339, 0.0284842, 0.0286397" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00330944;
      rise_capacitance : 0.00331005;
      fall_capacitance : 0.00330884;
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
