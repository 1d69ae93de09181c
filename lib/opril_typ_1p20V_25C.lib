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
            "0.0166695, 0.0810471, 0.124098, 0.195179, 0.314118, 0.512298, 0.842565", \
            "0.0333187, 0.114502, 0.157665, 0.22887, 0.347918, 0.546177, 0.876499", \
            "0.0414454, 0.148169, 0.191309, 0.262499, 0.381568, 0.57986, 0.91021", \
            "0.0515799, 0.204668, 0.258364, 0.330353, 0.449373, 0.647638, 0.977989", \
            "0.0630483, 0.281736, 0.361287, 0.459814, 0.585637, 0.783838, 1.11407", \
            "0.073932, 0.380673, 0.498018, 0.644984, 0.828626, 1.05628, 1.38662", \
            "0.0801397, 0.502292, 0.670662, 0.886534, 1.16081, 1.50172, 1.92312" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00898872, 0.0995594, 0.161901, 0.265005, 0.437643, 0.725374, 1.20493", \
            "0.0253289, 0.10062, 0.161912, 0.265012, 0.437647, 0.725375, 1.20493", \
            "0.0362772, 0.111582, 0.165412, 0.265023, 0.437649, 0.725381, 1.20493", \
            "0.0535536, 0.148897, 0.191452, 0.276316, 0.438177, 0.725378, 1.20493", \
            "0.0813529, 0.220776, 0.269492, 0.33727, 0.471192, 0.730839, 1.20493", \
            "0.127911, 0.331169, 0.403412, 0.492857, 0.608926, 0.817566, 1.2309", \
            "0.209928, 0.498237, 0.606885, 0.741537, 0.908633, 1.11893, 1.4437" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0157099, 0.0669819, 0.101231, 0.157797, 0.252463, 0.410206, 0.673093", \
            "0.0331918, 0.102256, 0.136577, 0.193222, 0.28795, 0.44574, 0.708657", \
            "0.0427255, 0.137305, 0.171942, 0.228546, 0.323265, 0.48106, 0.743984", \
            "0.055605, 0.193281, 0.240358, 0.299848, 0.39442, 0.55213, 0.815014", \
            "0.0725441, 0.272655, 0.343218, 0.429892, 0.537684, 0.695026, 0.957646", \
            "0.0941636, 0.380219, 0.485916, 0.616797, 0.77887, 0.978245, 1.24366", \
            "0.121546, 0.522279, 0.677059, 0.872626, 1.11795, 1.4198, 1.78988" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00703331, 0.0739444, 0.120246, 0.196821, 0.32504, 0.53874, 0.894905", \
            "0.0220605, 0.0758902, 0.120262, 0.196827, 0.325043, 0.538743, 0.894908", \
            "0.0327838, 0.0882775, 0.125677, 0.197128, 0.325055, 0.53875, 0.894908", \
            "0.0498532, 0.125851, 0.154431, 0.212383, 0.327454, 0.538746, 0.894911", \
            "0.0777475, 0.192295, 0.230073, 0.278254, 0.367581, 0.550159, 0.894908", \
            "0.124581, 0.297301, 0.354756, 0.424647, 0.512805, 0.649408, 0.935861", \
            "0.206938, 0.461084, 0.550175, 0.658085, 0.789526, 0.951778, 1.1709" \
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
            "0.00698315, 0.0077721, 0.0078375, 0.00788035, 0.00790774, 0.00792469, 0.00793503", \
            "0.00711968, 0.0074116, 0.00755109, 0.00767367, 0.00776862, 0.00783511, 0.00787894", \
            "0.00756933, 0.00736548, 0.00745993, 0.00757582, 0.00768646, 0.00777492, 0.00783823", \
            "0.00865949, 0.00764425, 0.00758448, 0.00759407, 0.00765295, 0.0077289, 0.00779803", \
            "0.0111227, 0.00879347, 0.0084183, 0.00813301, 0.00795623, 0.00787887, 0.00786487", \
            "0.0164027, 0.0120142, 0.0110648, 0.0101816, 0.0094237, 0.00884861, 0.00846442", \
            "0.0273795, 0.0199833, 0.0180192, 0.0160296, 0.0140998, 0.0123689, 0.010948" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00179577, -0.00101147, -0.000960802, -0.000928388, -0.000907969, -0.000895406, -0.000887752", \
            "-0.00175434, -0.00132637, -0.00119294, -0.00108716, -0.00101078, -0.000959642, -0.000926861", \
            "-0.00133066, -0.00139708, -0.00128276, -0.00116837, -0.0010727, -0.00100249, -0.000954869", \
            "-0.000265304, -0.00118471, -0.00120001, -0.00115982, -0.00109375, -0.00102837, -0.000976282", \
            "0.00217572, -0.000133448, -0.000463672, -0.000693464, -0.000823046, -0.000878347, -0.000893945", \
            "0.0074376, 0.0029561, 0.00203067, 0.00119973, 0.000515753, 1.39011e-5, -0.000322551", \
            "0.018403, 0.0107701, 0.00876984, 0.00678948, 0.00492156, 0.00329521, 0.00199262" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00628613;
      rise_capacitance : 0.00628707;
      fall_capacitance : 0.00628519;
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
            "0.06227, 0.134698, 0.178015, 0.249263, 0.368305, 0.566548, 0.896853", \
            "0.0972756, 0.169408, 0.21278, 0.284093, 0.403193, 0.601475, 0.931805", \
            "0.128342, 0.201414, 0.244718, 0.316016, 0.435128, 0.633428, 0.963774", \
            "0.173773, 0.251887, 0.2949, 0.365835, 0.48474, 0.682932, 1.01322", \
            "0.236695, 0.324579, 0.367328, 0.437874, 0.556329, 0.753956, 1.0839", \
            "0.321566, 0.425848, 0.469198, 0.538982, 0.656602, 0.853681, 1.18294", \
            "0.435387, 0.563378, 0.611605, 0.682099, 0.798692, 0.994733, 1.3231" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0184176, 0.105542, 0.167417, 0.27034, 0.442907, 0.730599, 1.21013", \
            "0.0188345, 0.105582, 0.167427, 0.270347, 0.442911, 0.730601, 1.21013", \
            "0.0234275, 0.105839, 0.167494, 0.270361, 0.442911, 0.730605, 1.21013", \
            "0.0320637, 0.108298, 0.168504, 0.270657, 0.442924, 0.730605, 1.21013", \
            "0.0460527, 0.115591, 0.172583, 0.272705, 0.443934, 0.730972, 1.21013", \
            "0.067656, 0.13235, 0.183023, 0.278203, 0.446981, 0.732826, 1.21116", \
            "0.10095, 0.167293, 0.209367, 0.294136, 0.455238, 0.73769, 1.21435" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0725296, 0.1396, 0.174958, 0.232136, 0.327155, 0.485113, 0.748128", \
            "0.105771, 0.172692, 0.208095, 0.265315, 0.360368, 0.518348, 0.781377", \
            "0.136604, 0.20418, 0.239592, 0.296819, 0.391884, 0.549878, 0.812917", \
            "0.181475, 0.254618, 0.290185, 0.347153, 0.44198, 0.599833, 0.86279", \
            "0.241313, 0.324228, 0.360536, 0.417704, 0.51235, 0.669604, 0.932045", \
            "0.317724, 0.415714, 0.454149, 0.511857, 0.605995, 0.762856, 1.0249", \
            "0.412713, 0.531838, 0.576, 0.637004, 0.731685, 0.887842, 1.1489" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0214738, 0.0871308, 0.131942, 0.207465, 0.335183, 0.548715, 0.904809", \
            "0.0216291, 0.0872035, 0.131967, 0.207474, 0.335186, 0.548718, 0.904812", \
            "0.0250331, 0.087627, 0.132159, 0.207537, 0.335204, 0.548723, 0.904814", \
            "0.0341979, 0.0918542, 0.134469, 0.20848, 0.335369, 0.548731, 0.904813", \
            "0.0490715, 0.102151, 0.141881, 0.213145, 0.337748, 0.549717, 0.904989", \
            "0.0715156, 0.121855, 0.156828, 0.222883, 0.343696, 0.553422, 0.907154", \
            "0.105548, 0.157719, 0.187773, 0.245507, 0.357788, 0.561493, 0.912443" \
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
            "0.0141922, 0.0159128, 0.0161123, 0.0162415, 0.016322, 0.0163705, 0.0163995", \
            "0.0139723, 0.0153266, 0.0156036, 0.0158182, 0.0159679, 0.0160639, 0.0161228", \
            "0.0141499, 0.0151061, 0.0154015, 0.0156592, 0.0158586, 0.0159965, 0.0160855", \
            "0.0148742, 0.0151381, 0.0154132, 0.0156891, 0.0159314, 0.0161174, 0.0162469", \
            "0.0168228, 0.0158193, 0.0160174, 0.0162622, 0.016515, 0.0167374, 0.0169096", \
            "0.0211242, 0.0179524, 0.0179923, 0.0181322, 0.0183355, 0.0185553, 0.0187537", \
            "0.0297837, 0.0232074, 0.0229622, 0.0228847, 0.0229407, 0.0230826, 0.0232588" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0195978, 0.0212575, 0.0214425, 0.0215641, 0.0216415, 0.0216893, 0.0217184", \
            "0.0193753, 0.0207714, 0.0210248, 0.0212094, 0.0213345, 0.0214144, 0.0214639", \
            "0.019614, 0.0205962, 0.0208849, 0.0211167, 0.0212851, 0.0213977, 0.0214695", \
            "0.0205214, 0.0206644, 0.0209542, 0.0212197, 0.0214332, 0.0215863, 0.0216886", \
            "0.0227262, 0.0213775, 0.0216048, 0.0218608, 0.0220994, 0.02229, 0.0224268", \
            "0.0272696, 0.023538, 0.0236096, 0.023779, 0.0239908, 0.0241936, 0.0243579", \
            "0.0360846, 0.0288154, 0.0285834, 0.0285433, 0.0286318, 0.0287831, 0.0289421" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0035471;
      rise_capacitance : 0.00354775;
      fall_capacitance : 0.00354645;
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
