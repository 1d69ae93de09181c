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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166695, 0.0486063, 0.0702599, 0.105897, 0.165433, 0.264566, 0.429727", \
            "0.0333187, 0.0820138, 0.103693, 0.139419, 0.19908, 0.298329, 0.463581", \
            "0.0414454, 0.109959, 0.136913, 0.173073, 0.232709, 0.33197, 0.49725", \
            "0.0515799, 0.14896, 0.188273, 0.237462, 0.300568, 0.399792, 0.565036", \
            "0.0630483, 0.199824, 0.25748, 0.330333, 0.421953, 0.53599, 0.701275", \
            "0.073932, 0.2628, 0.345396, 0.452116, 0.588444, 0.75853, 0.969299", \
            "0.0801397, 0.336962, 0.452426, 0.60434, 0.802932, 1.05582, 1.37166" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00898872, 0.0528046, 0.0839747, 0.135526, 0.221845, 0.36571, 0.605486", \
            "0.0253289, 0.0595596, 0.0861996, 0.135535, 0.221853, 0.365713, 0.605487", \
            "0.0362772, 0.0783383, 0.0995588, 0.141765, 0.22226, 0.365722, 0.605493", \
            "0.0535536, 0.11454, 0.138614, 0.172385, 0.239192, 0.368734, 0.605491", \
            "0.0813529, 0.170673, 0.206072, 0.2504, 0.308292, 0.412498, 0.618901", \
            "0.127911, 0.255891, 0.30897, 0.375366, 0.458362, 0.563329, 0.725602", \
            "0.209928, 0.388052, 0.465391, 0.564499, 0.689919, 0.844832, 1.03777" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157099, 0.0411907, 0.0584033, 0.0867489, 0.134123, 0.213022, 0.344482", \
            "0.0331918, 0.0761386, 0.09366, 0.122068, 0.169521, 0.24849, 0.380002", \
            "0.0427255, 0.103842, 0.127473, 0.157455, 0.204857, 0.283806, 0.415319", \
            "0.055605, 0.143986, 0.178818, 0.222072, 0.276219, 0.355004, 0.486413", \
            "0.0725441, 0.199149, 0.250992, 0.315828, 0.396659, 0.496513, 0.629432", \
            "0.0941636, 0.272352, 0.348141, 0.444729, 0.566599, 0.717162, 0.902237", \
            "0.121546, 0.367796, 0.475967, 0.61636, 0.797206, 1.02436, 1.30496" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00703331, 0.0392196, 0.0623694, 0.100656, 0.164766, 0.271616, 0.449698", \
            "0.0220605, 0.0471432, 0.0656549, 0.10097, 0.164773, 0.271622, 0.449702", \
            "0.0327838, 0.0659501, 0.0802104, 0.109044, 0.166289, 0.271624, 0.449709", \
            "0.0498532, 0.0993193, 0.117979, 0.142061, 0.186649, 0.27772, 0.449702", \
            "0.0777475, 0.152622, 0.180737, 0.215342, 0.259344, 0.327627, 0.470688", \
            "0.124581, 0.235958, 0.279402, 0.332587, 0.397846, 0.47882, 0.588395", \
            "0.206938, 0.367797, 0.433636, 0.515695, 0.616962, 0.739618, 0.889556" \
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
            "0.00698322, 0.00763792, 0.00774221, 0.00781678, 0.00786716, 0.00789948, 0.00791965", \
            "0.00711976, 0.00724169, 0.00736255, 0.00750131, 0.00763265, 0.00773826, 0.00781441", \
            "0.00756941, 0.00731258, 0.00734236, 0.00742158, 0.00753366, 0.00764908, 0.00774637", \
            "0.00865957, 0.0078222, 0.00768195, 0.00759796, 0.00758355, 0.00762839, 0.00770173", \
            "0.0111228, 0.00937298, 0.00894155, 0.0085462, 0.00822351, 0.00800665, 0.00789717", \
            "0.0164028, 0.013284, 0.012355, 0.0114061, 0.0104874, 0.00967527, 0.00903133", \
            "0.0273796, 0.0224152, 0.020657, 0.0187415, 0.0167421, 0.0147726, 0.0129561" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00179585, -0.00112066, -0.00103528, -0.000976826, -0.000938438, -0.000914235, -0.000899282", \
            "-0.00175442, -0.00151876, -0.00137788, -0.00123886, -0.00112171, -0.00103488, -0.000975505", \
            "-0.00133073, -0.00150016, -0.00143214, -0.0013259, -0.00120803, -0.00110405, -0.00102477", \
            "-0.000265378, -0.00105798, -0.00116264, -0.00120221, -0.00117893, -0.00111842, -0.00105061", \
            "0.00217565, 0.000412891, 2.66816e-6, -0.000354124, -0.000623269, -0.000787249, -0.000864905", \
            "0.00743752, 0.00423371, 0.00329493, 0.00235977, 0.00148354, 0.000739427, 0.000172221", \
            "0.0184029, 0.0132787, 0.0114631, 0.00950092, 0.00749247, 0.00556627, 0.00384143" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00628599;
      rise_capacitance : 0.00628691;
      fall_capacitance : 0.00628508;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06227, 0.0840037, 0.0959025, 0.114476, 0.144731, 0.194608, 0.277385", \
            "0.0972756, 0.118802, 0.13063, 0.149176, 0.179454, 0.229391, 0.312234", \
            "0.128342, 0.151002, 0.162824, 0.181265, 0.211433, 0.261319, 0.344159", \
            "0.173773, 0.20039, 0.213045, 0.231802, 0.261842, 0.311382, 0.393905", \
            "0.236695, 0.269317, 0.284028, 0.30418, 0.334511, 0.38371, 0.465823", \
            "0.321566, 0.361283, 0.379692, 0.403575, 0.43618, 0.485429, 0.56667", \
            "0.435387, 0.482321, 0.50571, 0.536121, 0.575442, 0.628415, 0.709536" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184176, 0.0382334, 0.0526419, 0.0773469, 0.11976, 0.191323, 0.311076", \
            "0.0188345, 0.0384788, 0.0527843, 0.077426, 0.119788, 0.191335, 0.311083", \
            "0.0234275, 0.0405595, 0.0540032, 0.0779881, 0.119969, 0.191374, 0.311087", \
            "0.0320637, 0.0482637, 0.0600398, 0.0819147, 0.121957, 0.192113, 0.311268", \
            "0.0460527, 0.0626989, 0.0729496, 0.0917724, 0.128234, 0.1955, 0.312935", \
            "0.067656, 0.0861388, 0.0962991, 0.112426, 0.14324, 0.204332, 0.317511", \
            "0.10095, 0.121328, 0.133251, 0.14988, 0.176279, 0.227677, 0.330807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0725296, 0.0948946, 0.106113, 0.122546, 0.147885, 0.188328, 0.254611", \
            "0.105771, 0.127957, 0.139158, 0.15561, 0.18099, 0.221479, 0.287801", \
            "0.136604, 0.159354, 0.170606, 0.187083, 0.212474, 0.252973, 0.31931", \
            "0.181475, 0.207663, 0.219901, 0.237166, 0.263001, 0.303516, 0.369566", \
            "0.241313, 0.272531, 0.28672, 0.305784, 0.332896, 0.373975, 0.440086", \
            "0.317724, 0.355058, 0.372424, 0.394988, 0.425131, 0.467897, 0.534155", \
            "0.412713, 0.456607, 0.478328, 0.506558, 0.542999, 0.590983, 0.659691" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214738, 0.0381437, 0.0489559, 0.0668624, 0.0973775, 0.149398, 0.237544", \
            "0.0216291, 0.038356, 0.0491338, 0.0669734, 0.0974316, 0.14942, 0.237548", \
            "0.0250331, 0.0400984, 0.0502754, 0.0676561, 0.0977871, 0.149556, 0.237589", \
            "0.0341979, 0.0483287, 0.0574562, 0.0732647, 0.101452, 0.151426, 0.238252", \
            "0.0490715, 0.0630674, 0.0713344, 0.0854013, 0.110946, 0.158016, 0.242197", \
            "0.0715156, 0.0864287, 0.0946504, 0.107343, 0.129496, 0.171471, 0.250659", \
            "0.105548, 0.121598, 0.131088, 0.144287, 0.164392, 0.200302, 0.270702" \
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
            "0.0141932, 0.0150584, 0.0153999, 0.015721, 0.0159776, 0.0161558, 0.0162697", \
            "0.0139733, 0.0145363, 0.0148035, 0.0151062, 0.01541, 0.0156718, 0.0158684", \
            "0.0141509, 0.0144235, 0.0146306, 0.0148943, 0.0151914, 0.0154802, 0.0157239", \
            "0.0148751, 0.0146676, 0.0147798, 0.0149653, 0.0152135, 0.0154935, 0.0157644", \
            "0.0168238, 0.0157175, 0.0156763, 0.0157265, 0.0158687, 0.0160844, 0.0163367", \
            "0.0211252, 0.0184811, 0.0181742, 0.0180002, 0.0179528, 0.018024, 0.0181869", \
            "0.0297846, 0.0249489, 0.024088, 0.0235005, 0.0231215, 0.0229257, 0.0228899" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0195968, 0.0204311, 0.0207712, 0.0210772, 0.0213156, 0.0214813, 0.0215891", \
            "0.0193743, 0.0199407, 0.020236, 0.0205534, 0.0208479, 0.0210826, 0.0212498", \
            "0.019613, 0.0198429, 0.0200796, 0.0203718, 0.0206802, 0.0209557, 0.0211703", \
            "0.0205205, 0.0201236, 0.0202526, 0.020468, 0.0207442, 0.0210321, 0.021286", \
            "0.0227252, 0.021249, 0.0211935, 0.0212605, 0.021434, 0.0216753, 0.0219317", \
            "0.0272686, 0.0241642, 0.0237696, 0.0235732, 0.0235441, 0.0236488, 0.0238369", \
            "0.0360836, 0.0309157, 0.0298403, 0.0291333, 0.0287267, 0.0285544, 0.0285574" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0035469;
      rise_capacitance : 0.00354753;
      fall_capacitance : 0.00354627;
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
