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
        cell_rise (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.0222855, 0.0282215, 0.0395958, 0.062732, 0.108326, 0.194749, 0.367346, 0.669273, 1.31619", \
            "0.0373693, 0.0451434, 0.0566952, 0.079897, 0.125707, 0.212325, 0.385056, 0.687057, 1.33402", \
            "0.0472199, 0.0580061, 0.0736056, 0.0974653, 0.143269, 0.229972, 0.402793, 0.704851, 1.35185", \
            "0.0606937, 0.0763163, 0.0989385, 0.13149, 0.178467, 0.265169, 0.438067, 0.740202, 1.38726", \
            "0.0779763, 0.100661, 0.134197, 0.182793, 0.247385, 0.336261, 0.509126, 0.811299, 1.45842", \
            "0.0984504, 0.130758, 0.179768, 0.252644, 0.350554, 0.474242, 0.65206, 0.9541, 1.60117", \
            "0.120565, 0.165471, 0.235045, 0.341688, 0.489319, 0.678116, 0.927671, 1.24023, 1.88693", \
            "0.140287, 0.201392, 0.297779, 0.449075, 0.665393, 0.950755, 1.33312, 1.78192, 2.45973" \
          );
        }
        rise_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.0126994, 0.0204175, 0.035856, 0.0682813, 0.133134, 0.256666, 0.503728, 0.936088, 1.86257", \
            "0.0209124, 0.0254581, 0.037595, 0.0682905, 0.133139, 0.256667, 0.503729, 0.936089, 1.86258", \
            "0.0296213, 0.0356847, 0.045177, 0.0710342, 0.133151, 0.256669, 0.503732, 0.93609, 1.86258", \
            "0.0440684, 0.0525761, 0.0650459, 0.0856308, 0.137863, 0.256684, 0.503735, 0.936094, 1.86258", \
            "0.0666835, 0.0797795, 0.0983357, 0.125166, 0.166534, 0.266028, 0.503739, 0.93609, 1.86258", \
            "0.102096, 0.12203, 0.150905, 0.191712, 0.24577, 0.324333, 0.5225, 0.936094, 1.86258", \
            "0.158976, 0.188067, 0.231764, 0.295412, 0.378432, 0.482548, 0.63985, 0.981236, 1.86258", \
            "0.254889, 0.295498, 0.35867, 0.454538, 0.584336, 0.745354, 0.956114, 1.22953, 1.95292" \
          );
        }
        cell_fall (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.0209722, 0.0260601, 0.0357244, 0.055349, 0.0940545, 0.167464, 0.314104, 0.570643, 1.12032", \
            "0.0360003, 0.0430874, 0.0533717, 0.0731017, 0.111999, 0.185558, 0.332295, 0.588884, 1.13859", \
            "0.0461528, 0.0559902, 0.0701894, 0.0911969, 0.130089, 0.203712, 0.35051, 0.607137, 1.15687", \
            "0.0606729, 0.074929, 0.0955736, 0.125231, 0.166332, 0.239904, 0.386734, 0.643401, 1.19316", \
            "0.0805397, 0.101471, 0.132214, 0.176597, 0.235464, 0.313078, 0.459725, 0.716349, 1.26611", \
            "0.106526, 0.136765, 0.182195, 0.249181, 0.338704, 0.45144, 0.606797, 0.862966, 1.4125", \
            "0.139661, 0.182304, 0.247778, 0.346986, 0.482875, 0.655584, 0.883098, 1.15744, 1.7058", \
            "0.181204, 0.240012, 0.332006, 0.474843, 0.676416, 0.939332, 1.28923, 1.69849, 2.29524" \
          );
        }
        fall_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "0.0100886, 0.01624, 0.0285448, 0.0543902, 0.106081, 0.204541, 0.401463, 0.746074, 1.48453", \
            "0.0180286, 0.0216509, 0.030711, 0.0543974, 0.106085, 0.204543, 0.401463, 0.746075, 1.48453", \
            "0.0262292, 0.0311967, 0.0386981, 0.0578731, 0.106097, 0.204549, 0.401464, 0.746077, 1.48453", \
            "0.0398962, 0.047187, 0.0575594, 0.0733296, 0.112276, 0.204565, 0.401475, 0.746079, 1.48453", \
            "0.0621902, 0.0734367, 0.0891886, 0.111388, 0.142841, 0.216858, 0.40147, 0.74608, 1.48453", \
            "0.0975745, 0.115293, 0.140263, 0.174706, 0.219435, 0.2791, 0.426158, 0.746389, 1.48453", \
            "0.154653, 0.181549, 0.220624, 0.275718, 0.345797, 0.431918, 0.551596, 0.803599, 1.4851", \
            "0.250637, 0.289494, 0.348214, 0.434239, 0.546638, 0.682564, 0.856956, 1.06789, 1.59967" \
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
            "0.00568441, 0.00584334, 0.00601153, 0.00614945, 0.00623512, 0.0062814, 0.00630651, 0.00631852, 0.00632167", \
            "0.0055232, 0.0056087, 0.00574452, 0.00592144, 0.00608113, 0.00618951, 0.00625612, 0.00629049, 0.00630734", \
            "0.00552913, 0.00557339, 0.00566053, 0.00580646, 0.00597658, 0.00611598, 0.00621202, 0.00626483, 0.00629392", \
            "0.00564073, 0.00563441, 0.00565556, 0.00572938, 0.00586245, 0.00601303, 0.0061411, 0.00622062, 0.00626982", \
            "0.00598861, 0.0059143, 0.00584448, 0.00580577, 0.00583198, 0.00592621, 0.00605404, 0.00615648, 0.0062314", \
            "0.00686199, 0.00668258, 0.0064738, 0.00625954, 0.00609431, 0.00601922, 0.00604024, 0.0061116, 0.00619175", \
            "0.00886616, 0.00852563, 0.00808914, 0.00758095, 0.00708498, 0.00667649, 0.0063913, 0.0062673, 0.00623999", \
            "0.013223, 0.0126654, 0.0118829, 0.0108783, 0.00979575, 0.00876938, 0.00784326, 0.00718882, 0.0067274" \
          );
        }
        fall_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6");
          values ( \
            "-0.00115932, -0.000989924, -0.000825738, -0.000702461, -0.000630435, -0.000592786, -0.000572717, -0.000563152, -0.00055791", \
            "-0.00136104, -0.00125607, -0.00109681, -0.000910632, -0.000760889, -0.000667044, -0.000611946, -0.000584216, -0.000568024", \
            "-0.00136511, -0.00130844, -0.00119837, -0.00102897, -0.000855901, -0.000729004, -0.000647549, -0.000604508, -0.000578573", \
            "-0.00125237, -0.00125317, -0.00121944, -0.00112096, -0.000967629, -0.000818385, -0.000704845, -0.000638944, -0.000597049", \
            "-0.000886916, -0.000959089, -0.00102568, -0.00105385, -0.0010059, -0.000896217, -0.000773565, -0.000686383, -0.000624564", \
            "2.32125e-5, -0.00014884, -0.00035634, -0.00057321, -0.000735482, -0.000796979, -0.000767348, -0.000705582, -0.000643556", \
            "0.00207895, 0.00176561, 0.00134764, 0.000839007, 0.000327727, -9.40379e-5, -0.000381424, -0.000509667, -0.000556389", \
            "0.00649237, 0.00599591, 0.00527936, 0.00431825, 0.00323102, 0.00216527, 0.00119238, 0.000506003, 1.26252e-5" \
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
        cell_rise (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0957407, 0.106983, 0.121475, 0.147031, 0.193904, 0.28092, 0.453829, 0.755907, 1.40291", \
            "0.113484, 0.124713, 0.139167, 0.164683, 0.211569, 0.298622, 0.471557, 0.773642, 1.42065", \
            "0.131555, 0.142747, 0.157153, 0.182615, 0.229495, 0.316592, 0.489576, 0.791689, 1.43871", \
            "0.167575, 0.17869, 0.193031, 0.218424, 0.265274, 0.352411, 0.525479, 0.827651, 1.47471", \
            "0.229959, 0.242743, 0.258217, 0.284042, 0.330543, 0.417388, 0.59037, 0.892546, 1.53963", \
            "0.319226, 0.33541, 0.354473, 0.383511, 0.431057, 0.517268, 0.689203, 0.990825, 1.63762", \
            "0.441129, 0.461486, 0.486195, 0.522258, 0.574333, 0.660558, 0.831346, 1.13167, 1.77707", \
            "0.603932, 0.628261, 0.65983, 0.706992, 0.770925, 0.861984, 1.03106, 1.32951, 1.97315" \
          );
        }
        rise_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0290383, 0.0371587, 0.0505818, 0.0802383, 0.142871, 0.265395, 0.512176, 0.944443, 1.87088", \
            "0.0290617, 0.0371914, 0.0506264, 0.0802625, 0.14288, 0.265396, 0.512176, 0.944444, 1.87088", \
            "0.0291181, 0.0372859, 0.0507288, 0.0803221, 0.1429, 0.265403, 0.512179, 0.944445, 1.87088", \
            "0.0298058, 0.0378804, 0.0511733, 0.0805099, 0.142965, 0.265409, 0.512186, 0.944446, 1.87088", \
            "0.039453, 0.046113, 0.0572063, 0.0836836, 0.143924, 0.265509, 0.512188, 0.944444, 1.87088", \
            "0.0574023, 0.064397, 0.0744929, 0.0970029, 0.151204, 0.268095, 0.512742, 0.944452, 1.87088", \
            "0.0858948, 0.0939205, 0.104908, 0.124805, 0.170177, 0.277705, 0.516687, 0.946076, 1.87112", \
            "0.129887, 0.138645, 0.151982, 0.173724, 0.212297, 0.303022, 0.527729, 0.95185, 1.87379" \
          );
        }
        cell_fall (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.108168, 0.120186, 0.135353, 0.160527, 0.203203, 0.2786, 0.426163, 0.683132, 1.23306", \
            "0.125324, 0.137316, 0.152447, 0.17761, 0.220309, 0.295727, 0.443302, 0.700275, 1.2502", \
            "0.142861, 0.154815, 0.169901, 0.195038, 0.237757, 0.313212, 0.460815, 0.717804, 1.26774", \
            "0.177845, 0.189705, 0.204733, 0.229851, 0.272604, 0.34813, 0.4958, 0.752829, 1.30279", \
            "0.240099, 0.253035, 0.268859, 0.294458, 0.337262, 0.412715, 0.560352, 0.817386, 1.36736", \
            "0.328062, 0.343762, 0.362588, 0.391411, 0.436424, 0.512353, 0.659198, 0.915578, 1.46519", \
            "0.443724, 0.462971, 0.486546, 0.521427, 0.571556, 0.649576, 0.79626, 1.05179, 1.59965", \
            "0.589499, 0.612343, 0.641868, 0.686167, 0.746757, 0.831559, 0.979029, 1.23291, 1.7795" \
          );
        }
        fall_transition (TIMING_DELAY_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0333368, 0.0410967, 0.0529437, 0.0770156, 0.125738, 0.221467, 0.416972, 0.761232, 1.49956", \
            "0.0333527, 0.0411269, 0.052983, 0.0770489, 0.12575, 0.221471, 0.416973, 0.761232, 1.49956", \
            "0.0333884, 0.041179, 0.0530686, 0.0771163, 0.125774, 0.221479, 0.416976, 0.761235, 1.49956", \
            "0.0338323, 0.0416035, 0.0533884, 0.0773385, 0.125871, 0.221502, 0.416983, 0.761238, 1.49956", \
            "0.0421062, 0.0485623, 0.0586801, 0.0805526, 0.127241, 0.221868, 0.417024, 0.761239, 1.49956", \
            "0.0604434, 0.0668207, 0.0761596, 0.0953854, 0.137474, 0.226835, 0.418401, 0.761322, 1.49956", \
            "0.0898658, 0.0967602, 0.106321, 0.123642, 0.15992, 0.241286, 0.425716, 0.764405, 1.50029", \
            "0.134765, 0.142208, 0.153222, 0.171341, 0.203164, 0.272332, 0.442498, 0.773476, 1.50485" \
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
            "0.0112918, 0.0115406, 0.0118628, 0.0122578, 0.0125731, 0.0127556, 0.0128522, 0.0128967, 0.012921", \
            "0.0111878, 0.011428, 0.0117255, 0.0120951, 0.0124214, 0.0126289, 0.0127407, 0.0127902, 0.0128157", \
            "0.0111194, 0.0113335, 0.0115946, 0.0119316, 0.0122612, 0.0125003, 0.0126433, 0.0127103, 0.0127458", \
            "0.0110538, 0.0112016, 0.0114066, 0.0117008, 0.0120291, 0.0123102, 0.0125083, 0.0126127, 0.0126721", \
            "0.0111778, 0.0112196, 0.0113421, 0.0115646, 0.011859, 0.0121576, 0.0124095, 0.012564, 0.0126614", \
            "0.0117713, 0.0116186, 0.0116122, 0.0117205, 0.0119354, 0.0122071, 0.0124849, 0.0126878, 0.0128338", \
            "0.0133837, 0.01285, 0.0126007, 0.0125178, 0.0125894, 0.012775, 0.0130276, 0.0132539, 0.0134468", \
            "0.0169826, 0.0158659, 0.0151204, 0.0146724, 0.0144943, 0.0145096, 0.0146618, 0.0148608, 0.0150746" \
          );
        }
        fall_power (POWER_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2");
          values ( \
            "0.0152836, 0.0155181, 0.0158545, 0.0162511, 0.0165518, 0.0167257, 0.0168212, 0.0168671, 0.016893", \
            "0.0151703, 0.0153931, 0.0157074, 0.016094, 0.016409, 0.0165978, 0.0167008, 0.0167491, 0.0167761", \
            "0.0151062, 0.0153052, 0.0155858, 0.0159496, 0.0162772, 0.0164929, 0.016617, 0.0166766, 0.01671", \
            "0.0150494, 0.0151827, 0.0154037, 0.0157298, 0.0160739, 0.0163393, 0.0165109, 0.0165991, 0.0166503", \
            "0.0152195, 0.0152215, 0.0153408, 0.0155867, 0.0159097, 0.0162123, 0.016442, 0.0165729, 0.0166535", \
            "0.0159113, 0.0156771, 0.0156283, 0.0157319, 0.0159699, 0.0162614, 0.0165322, 0.0167104, 0.01683", \
            "0.017634, 0.0170095, 0.0166604, 0.0165194, 0.0165862, 0.0167908, 0.0170522, 0.0172627, 0.017424", \
            "0.0212708, 0.0201356, 0.0192665, 0.0186771, 0.0184347, 0.0184447, 0.0186094, 0.0188059, 0.0189932" \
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
