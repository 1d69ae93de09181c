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
            "0.0167581, 0.0486932, 0.0703468, 0.105984, 0.16552, 0.264653, 0.429814", \
            "0.0335641, 0.0820987, 0.103778, 0.139504, 0.199166, 0.298416, 0.463668", \
            "0.0417756, 0.110077, 0.137005, 0.173158, 0.232794, 0.332056, 0.497337", \
            "0.0520208, 0.149127, 0.188403, 0.237563, 0.300652, 0.399877, 0.565122", \
            "0.0636389, 0.200063, 0.257669, 0.330477, 0.422063, 0.536075, 0.70136", \
            "0.07472, 0.263137, 0.345662, 0.452326, 0.588604, 0.758652, 0.969392", \
            "0.0811659, 0.337425, 0.452799, 0.604636, 0.803164, 1.05599, 1.3718" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00906933, 0.0529125, 0.0840834, 0.135635, 0.221953, 0.365819, 0.605595", \
            "0.0254687, 0.0596421, 0.086294, 0.135642, 0.221961, 0.365822, 0.605596", \
            "0.0364732, 0.0783975, 0.0996347, 0.141857, 0.222365, 0.36583, 0.605602", \
            "0.0538304, 0.114637, 0.138684, 0.172459, 0.239283, 0.368836, 0.605599", \
            "0.0817412, 0.170816, 0.206175, 0.250479, 0.308361, 0.41258, 0.619", \
            "0.128448, 0.256103, 0.309128, 0.375485, 0.45845, 0.563397, 0.725678", \
            "0.210611, 0.388356, 0.465629, 0.56468, 0.690054, 0.844932, 1.03784" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157831, 0.0412604, 0.058473, 0.0868187, 0.134193, 0.213092, 0.344552", \
            "0.0334124, 0.0762126, 0.0937281, 0.122137, 0.16959, 0.248559, 0.380071", \
            "0.0430085, 0.103945, 0.127553, 0.157523, 0.204926, 0.283875, 0.415389", \
            "0.0560125, 0.144135, 0.178932, 0.222161, 0.276287, 0.355073, 0.486481", \
            "0.0731097, 0.199364, 0.251161, 0.315956, 0.396756, 0.496587, 0.6295", \
            "0.0949264, 0.272663, 0.348385, 0.444919, 0.566741, 0.717269, 0.902318", \
            "0.122553, 0.368232, 0.476314, 0.616633, 0.797416, 1.02452, 1.30508" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00709355, 0.0393, 0.0624497, 0.100737, 0.164847, 0.271696, 0.449779", \
            "0.0221461, 0.0471945, 0.0657239, 0.101048, 0.164855, 0.271702, 0.449782", \
            "0.0329405, 0.0659931, 0.0802661, 0.109108, 0.166364, 0.271703, 0.449789", \
            "0.0500758, 0.0993873, 0.118034, 0.142105, 0.186707, 0.277793, 0.449783", \
            "0.0780908, 0.152732, 0.180817, 0.215401, 0.259389, 0.327683, 0.470756", \
            "0.125085, 0.236131, 0.279532, 0.33268, 0.397913, 0.47887, 0.588444", \
            "0.207609, 0.368056, 0.433833, 0.515842, 0.617069, 0.739694, 0.889611" \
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
            "0.00700308, 0.00765625, 0.00776055, 0.0078352, 0.00788566, 0.00791805, 0.00793827", \
            "0.0071343, 0.00725854, 0.00737974, 0.00751883, 0.00765049, 0.00775637, 0.00783272", \
            "0.00758174, 0.00732857, 0.00735882, 0.00743849, 0.007551, 0.00766681, 0.00776442", \
            "0.00866865, 0.00783713, 0.00769752, 0.00761409, 0.00760021, 0.00764554, 0.00771932", \
            "0.0111275, 0.00938646, 0.008956, 0.0085614, 0.00823934, 0.00802305, 0.00791412", \
            "0.0164021, 0.0132952, 0.0123678, 0.0114201, 0.0105023, 0.00969083, 0.00904749", \
            "0.0273728, 0.022423, 0.0206673, 0.0187537, 0.0167556, 0.0147871, 0.0129714" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00172667, -0.001054, -0.000968623, -0.000910116, -0.000871666, -0.000847413, -0.000832422", \
            "-0.00169128, -0.00145335, -0.00131218, -0.00117288, -0.00105547, -0.000968414, -0.000908883", \
            "-0.00127001, -0.00143565, -0.00136716, -0.00126048, -0.00114222, -0.0010379, -0.00095836", \
            "-0.000208133, -0.000994665, -0.00109864, -0.00113761, -0.00111378, -0.00105279, -0.000984583", \
            "0.00222824, 0.000474626, 6.5431e-5, -0.000290552, -0.000559008, -0.00072237, -0.000799473", \
            "0.0074845, 0.00429303, 0.00335593, 0.00242202, 0.00154673, 0.000803372, 0.000236836", \
            "0.0184437, 0.0133344, 0.0115213, 0.00956116, 0.0075542, 0.00562908, 0.00390507" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00629611;
      rise_capacitance : 0.00629703;
      fall_capacitance : 0.00629519;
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
            "0.0640241, 0.0860401, 0.0980197, 0.116655, 0.146946, 0.196844, 0.279635", \
            "0.099091, 0.120895, 0.132814, 0.151421, 0.181729, 0.231689, 0.314544", \
            "0.130623, 0.153461, 0.165364, 0.183867, 0.214082, 0.263995, 0.346849", \
            "0.177042, 0.203858, 0.216599, 0.235441, 0.265527, 0.315082, 0.397627", \
            "0.241418, 0.27427, 0.289111, 0.30941, 0.339853, 0.389095, 0.47121", \
            "0.328286, 0.368276, 0.386848, 0.410962, 0.443794, 0.493179, 0.574435", \
            "0.44478, 0.492013, 0.515598, 0.546286, 0.585953, 0.639245, 0.720467" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189997, 0.0388058, 0.0531559, 0.0777822, 0.120118, 0.191632, 0.311366", \
            "0.019355, 0.0390601, 0.0533079, 0.0778441, 0.120139, 0.191643, 0.311371", \
            "0.0235823, 0.0410292, 0.0545153, 0.0783417, 0.120298, 0.191671, 0.311384", \
            "0.0324455, 0.0486929, 0.0605259, 0.0823687, 0.122313, 0.192403, 0.311543", \
            "0.046594, 0.0633642, 0.0736626, 0.0924313, 0.128784, 0.195883, 0.313197", \
            "0.0684204, 0.0870916, 0.0972908, 0.113447, 0.144202, 0.204979, 0.317936", \
            "0.102052, 0.122575, 0.134616, 0.151348, 0.177786, 0.228907, 0.331575" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0746704, 0.0973853, 0.108746, 0.125331, 0.150804, 0.191338, 0.257669", \
            "0.107957, 0.130495, 0.141837, 0.158438, 0.183952, 0.224531, 0.2909", \
            "0.139195, 0.162165, 0.173544, 0.190172, 0.215703, 0.256296, 0.322679", \
            "0.185136, 0.211531, 0.2239, 0.241296, 0.267261, 0.307848, 0.373969", \
            "0.246538, 0.278009, 0.292341, 0.311583, 0.338892, 0.380128, 0.44631", \
            "0.325055, 0.362648, 0.380215, 0.402994, 0.433425, 0.476463, 0.542885", \
            "0.422779, 0.466977, 0.488887, 0.517402, 0.554194, 0.60258, 0.671586" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221675, 0.0389259, 0.0497455, 0.0676268, 0.0980721, 0.149988, 0.238036", \
            "0.0223447, 0.0391047, 0.0499124, 0.0677425, 0.098125, 0.150011, 0.23804", \
            "0.0255143, 0.0406406, 0.0509355, 0.0683672, 0.0984312, 0.150126, 0.238078", \
            "0.0347375, 0.0489097, 0.0580604, 0.0738655, 0.102017, 0.15195, 0.238701", \
            "0.0496682, 0.063796, 0.0721463, 0.0862313, 0.111775, 0.1587, 0.242674", \
            "0.0723848, 0.087419, 0.0958008, 0.108531, 0.130666, 0.172553, 0.251477", \
            "0.106773, 0.12294, 0.132524, 0.145849, 0.166073, 0.201893, 0.271979" \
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
            "0.0152987, 0.016161, 0.0165094, 0.0168405, 0.0171075, 0.0172943, 0.0174144", \
            "0.0150895, 0.0156608, 0.0159336, 0.0162435, 0.0165554, 0.0168246, 0.0170268", \
            "0.0152622, 0.0155424, 0.0157539, 0.0160239, 0.0163287, 0.0166258, 0.0168767", \
            "0.0159813, 0.0157794, 0.0158942, 0.0160839, 0.0163384, 0.0166264, 0.0169055", \
            "0.0179252, 0.0168218, 0.0167804, 0.0168319, 0.0169776, 0.0171991, 0.017459", \
            "0.0222276, 0.0195797, 0.0192679, 0.0190907, 0.0190422, 0.0191152, 0.0192828", \
            "0.0308951, 0.0260481, 0.0251744, 0.0245762, 0.0241895, 0.0239892, 0.0239527" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196254, 0.0204483, 0.0207958, 0.0211121, 0.0213609, 0.0215349, 0.0216486", \
            "0.0194098, 0.019978, 0.0202792, 0.0206044, 0.0209069, 0.0211485, 0.0213204", \
            "0.0196379, 0.0198736, 0.0201151, 0.0204142, 0.0207309, 0.0210145, 0.0212355", \
            "0.0205412, 0.0201474, 0.0202788, 0.0204989, 0.0207821, 0.0210785, 0.0213402", \
            "0.0227463, 0.0212678, 0.021211, 0.0212788, 0.0214562, 0.0217042, 0.0219686", \
            "0.0272992, 0.0241833, 0.0237808, 0.0235793, 0.0235486, 0.0236556, 0.0238491", \
            "0.0361309, 0.0309441, 0.0298513, 0.0291293, 0.0287127, 0.0285353, 0.0285381" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00337137;
      rise_capacitance : 0.00337195;
      fall_capacitance : 0.00337079;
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
