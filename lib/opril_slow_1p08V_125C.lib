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
            "0.0220978, 0.0721059, 0.105942, 0.161708, 0.254948, 0.410257, 0.669047", \
            "0.0468975, 0.106898, 0.140894, 0.196863, 0.290288, 0.445738, 0.704628", \
            "0.0602573, 0.142025, 0.176101, 0.23205, 0.32552, 0.481033, 0.739982", \
            "0.0773872, 0.198503, 0.244605, 0.303183, 0.396591, 0.5521, 0.811084", \
            "0.0976789, 0.276483, 0.346395, 0.432611, 0.539573, 0.69502, 0.953894", \
            "0.119567, 0.377339, 0.483035, 0.61461, 0.777573, 0.977129, 1.24004", \
            "0.138989, 0.500657, 0.656095, 0.85408, 1.10304, 1.40885, 1.7817" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125684, 0.0817371, 0.129914, 0.209591, 0.343005, 0.565361, 0.935955", \
            "0.0295039, 0.083178, 0.129923, 0.209601, 0.343006, 0.565365, 0.935957", \
            "0.0439338, 0.0953344, 0.135047, 0.209815, 0.343021, 0.565368, 0.935961", \
            "0.0664467, 0.134215, 0.164364, 0.22549, 0.345544, 0.565366, 0.935959", \
            "0.101713, 0.204916, 0.243542, 0.293709, 0.387892, 0.577919, 0.935961", \
            "0.158431, 0.31598, 0.375079, 0.4474, 0.539108, 0.683158, 0.981145", \
            "0.254109, 0.486358, 0.579031, 0.69181, 0.829176, 0.9987, 1.22949" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208073, 0.0632992, 0.0920255, 0.139392, 0.218604, 0.350561, 0.570447", \
            "0.0458511, 0.0992029, 0.128067, 0.175588, 0.254936, 0.386991, 0.606944", \
            "0.0602771, 0.13481, 0.164323, 0.211787, 0.291142, 0.423226, 0.64321", \
            "0.0800099, 0.19093, 0.232952, 0.28508, 0.364219, 0.496208, 0.716163", \
            "0.105811, 0.27101, 0.334904, 0.413534, 0.510873, 0.64318, 0.862786", \
            "0.138702, 0.379927, 0.477117, 0.597566, 0.746334, 0.928116, 1.15727", \
            "0.179947, 0.523167, 0.667807, 0.850518, 1.07889, 1.35837, 1.69829" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099832, 0.0651149, 0.103514, 0.167021, 0.273358, 0.450587, 0.745969", \
            "0.0261488, 0.0672447, 0.103534, 0.167029, 0.273365, 0.450592, 0.745972", \
            "0.0397665, 0.0803886, 0.110148, 0.167841, 0.273376, 0.450591, 0.745972", \
            "0.0619893, 0.118769, 0.141328, 0.186176, 0.277958, 0.450597, 0.745974", \
            "0.097237, 0.185717, 0.217616, 0.257834, 0.325031, 0.468519, 0.746287", \
            "0.154145, 0.293239, 0.342999, 0.403074, 0.47792, 0.582317, 0.80354", \
            "0.249907, 0.462153, 0.542118, 0.637666, 0.752383, 0.891735, 1.06788" \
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
            "0.00563015, 0.00611571, 0.00616985, 0.00620637, 0.00623011, 0.00624493, 0.00625364", \
            "0.00548085, 0.00579734, 0.00591291, 0.00601779, 0.00610146, 0.0061613, 0.006201", \
            "0.00559404, 0.0057078, 0.005802, 0.00591027, 0.00601358, 0.0060973, 0.00615775", \
            "0.00594379, 0.00575527, 0.00577766, 0.00583719, 0.00592394, 0.00601603, 0.00609529", \
            "0.00681975, 0.00615931, 0.00604918, 0.00598045, 0.0059639, 0.00599536, 0.00605303", \
            "0.00882744, 0.00739491, 0.00705382, 0.00674164, 0.0064839, 0.00630577, 0.00621208", \
            "0.0131885, 0.0105406, 0.009788, 0.00902948, 0.00830045, 0.00765477, 0.00713689" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00117449, -0.000700788, -0.000655568, -0.000625759, -0.000606663, -0.000594853, -0.000587695", \
            "-0.00137331, -0.000995781, -0.000880146, -0.00078334, -0.000710609, -0.000660669, -0.000628211", \
            "-0.00125875, -0.00109601, -0.000989266, -0.000879521, -0.000784108, -0.000711875, -0.000661879", \
            "-0.000891373, -0.00105945, -0.00102153, -0.000948749, -0.000859149, -0.000774824, -0.000707923", \
            "2.11497e-5, -0.000633418, -0.000740934, -0.000800887, -0.000807176, -0.000773645, -0.000724811", \
            "0.00207993, 0.000690045, 0.00033749, 1.42249e-5, -0.000248948, -0.000427533, -0.000525637", \
            "0.00649697, 0.00402456, 0.00326465, 0.00247985, 0.00171556, 0.00103694, 0.00049365" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00604906;
      rise_capacitance : 0.00604997;
      fall_capacitance : 0.00604815;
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
            "0.0976158, 0.131626, 0.150202, 0.179236, 0.226589, 0.304709, 0.4344", \
            "0.133367, 0.167212, 0.185731, 0.214751, 0.262138, 0.340319, 0.470064", \
            "0.169398, 0.203075, 0.22155, 0.250543, 0.297932, 0.376158, 0.505961", \
            "0.232316, 0.26894, 0.287549, 0.316325, 0.363456, 0.441518, 0.571268", \
            "0.32244, 0.367458, 0.387966, 0.417686, 0.464705, 0.54219, 0.671131", \
            "0.445576, 0.503154, 0.528208, 0.561467, 0.609735, 0.686642, 0.814795", \
            "0.609976, 0.682381, 0.715096, 0.756743, 0.81143, 0.88994, 1.01668" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0295065, 0.0598722, 0.0821098, 0.120294, 0.185866, 0.296497, 0.481595", \
            "0.029633, 0.0600001, 0.0821857, 0.120327, 0.185882, 0.296501, 0.481596", \
            "0.0303837, 0.0603545, 0.0823931, 0.1204, 0.185899, 0.296512, 0.481601", \
            "0.0397294, 0.0651025, 0.0853341, 0.121845, 0.186331, 0.296579, 0.481608", \
            "0.0576199, 0.0813269, 0.0984848, 0.130917, 0.19138, 0.298658, 0.482276", \
            "0.0861176, 0.111442, 0.126194, 0.152989, 0.206112, 0.307063, 0.486666", \
            "0.130118, 0.159693, 0.175145, 0.198585, 0.241734, 0.329563, 0.498675" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1103, 0.145887, 0.163964, 0.19073, 0.232482, 0.299718, 0.41038", \
            "0.144919, 0.180346, 0.198406, 0.225191, 0.266981, 0.334256, 0.444948", \
            "0.179909, 0.215172, 0.233223, 0.260027, 0.301855, 0.369183, 0.479924", \
            "0.242671, 0.279928, 0.298188, 0.32504, 0.366837, 0.434121, 0.544844", \
            "0.331527, 0.375835, 0.396163, 0.424675, 0.467355, 0.534713, 0.644791", \
            "0.448494, 0.503412, 0.527719, 0.55994, 0.605196, 0.673433, 0.783416", \
            "0.595936, 0.663797, 0.694599, 0.734064, 0.785875, 0.857908, 0.968318" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338426, 0.0608411, 0.0786792, 0.108437, 0.159348, 0.246108, 0.392754", \
            "0.0339042, 0.0609399, 0.0787762, 0.108486, 0.159374, 0.246118, 0.392759", \
            "0.0341718, 0.0612671, 0.0789873, 0.10861, 0.159428, 0.246139, 0.392761", \
            "0.0423346, 0.0655874, 0.0820092, 0.110371, 0.160222, 0.246405, 0.392814", \
            "0.0605944, 0.082249, 0.0967064, 0.122106, 0.168272, 0.250604, 0.394432", \
            "0.0900559, 0.112109, 0.124858, 0.146713, 0.187369, 0.2638, 0.402423", \
            "0.135003, 0.159706, 0.172642, 0.1922, 0.226382, 0.292481, 0.420477" \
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
            "0.0113964, 0.0121183, 0.012381, 0.0126196, 0.0128049, 0.0129314, 0.0130117", \
            "0.0112152, 0.0118212, 0.01205, 0.0122861, 0.0125003, 0.0126667, 0.0127807", \
            "0.0111482, 0.0116127, 0.011816, 0.0120443, 0.0122745, 0.0124757, 0.0126293", \
            "0.0112696, 0.0115153, 0.0116744, 0.0118735, 0.0120981, 0.0123201, 0.0125122", \
            "0.0118566, 0.0117365, 0.011824, 0.0119641, 0.0121503, 0.0123626, 0.0125729", \
            "0.0134561, 0.0126434, 0.0126134, 0.0126509, 0.0127554, 0.0129152, 0.0131067", \
            "0.0170393, 0.0150007, 0.0147553, 0.0146161, 0.0145739, 0.0146208, 0.0147386" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156331, 0.0163617, 0.0166245, 0.0168545, 0.0170304, 0.017151, 0.0172289", \
            "0.0154451, 0.0160677, 0.0163135, 0.0165534, 0.0167563, 0.0169053, 0.0170049", \
            "0.0153858, 0.0158652, 0.0160905, 0.0163341, 0.0165638, 0.0167501, 0.0168844", \
            "0.0155532, 0.0157646, 0.0159422, 0.016163, 0.0164015, 0.0166214, 0.0167979", \
            "0.0162389, 0.0159912, 0.0160813, 0.0162365, 0.0164422, 0.0166658, 0.0168717", \
            "0.0179514, 0.0169193, 0.0168602, 0.0168913, 0.0170061, 0.0171812, 0.0173799", \
            "0.0215766, 0.0193318, 0.019003, 0.0188137, 0.0187537, 0.0188045, 0.0189324" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00342843;
      rise_capacitance : 0.00342905;
      fall_capacitance : 0.00342781;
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
