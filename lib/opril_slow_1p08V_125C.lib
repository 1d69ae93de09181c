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
            "0.0223452, 0.072377, 0.106216, 0.161986, 0.255227, 0.410537, 0.669328", \
            "0.0473401, 0.107148, 0.141153, 0.197128, 0.290558, 0.446013, 0.704905", \
            "0.0608704, 0.142283, 0.17635, 0.232306, 0.325784, 0.481303, 0.740256", \
            "0.0782228, 0.198841, 0.244882, 0.303431, 0.396845, 0.552363, 0.811353", \
            "0.0987984, 0.276953, 0.346771, 0.432914, 0.539819, 0.695272, 0.954154", \
            "0.121045, 0.37799, 0.483558, 0.615025, 0.777902, 0.977393, 1.24029", \
            "0.140937, 0.501547, 0.656817, 0.854656, 1.10349, 1.40921, 1.78199" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127747, 0.0819428, 0.130119, 0.209797, 0.343211, 0.565567, 0.936161", \
            "0.029694, 0.0833595, 0.130133, 0.209806, 0.343214, 0.565571, 0.936163", \
            "0.0441569, 0.0954645, 0.135206, 0.210007, 0.343227, 0.565573, 0.936167", \
            "0.0668236, 0.13432, 0.164454, 0.225637, 0.345726, 0.565574, 0.936163", \
            "0.102312, 0.205072, 0.243642, 0.293791, 0.388017, 0.578086, 0.936167", \
            "0.159281, 0.316248, 0.375255, 0.447521, 0.539193, 0.683267, 0.981299", \
            "0.255319, 0.486794, 0.579341, 0.692025, 0.829319, 0.998793, 1.22958" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210239, 0.0635336, 0.0922628, 0.139631, 0.218845, 0.350802, 0.570689", \
            "0.0462669, 0.0994203, 0.128291, 0.175818, 0.25517, 0.387228, 0.607183", \
            "0.0608345, 0.135042, 0.164539, 0.212009, 0.29137, 0.42346, 0.643447", \
            "0.0807715, 0.19124, 0.233202, 0.285293, 0.364439, 0.496435, 0.716395", \
            "0.106858, 0.271437, 0.335244, 0.413806, 0.511095, 0.643399, 0.863012", \
            "0.140123, 0.380522, 0.477593, 0.597943, 0.746632, 0.928357, 1.15748", \
            "0.181833, 0.523993, 0.668472, 0.851046, 1.07931, 1.3587, 1.69855" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101488, 0.0652784, 0.103678, 0.167185, 0.273522, 0.450751, 0.746133", \
            "0.0262868, 0.0673745, 0.103694, 0.167195, 0.273528, 0.450755, 0.746136", \
            "0.0399975, 0.080452, 0.110256, 0.167991, 0.273541, 0.450757, 0.746137", \
            "0.062315, 0.118817, 0.141378, 0.186271, 0.278097, 0.45076, 0.746138", \
            "0.097771, 0.185827, 0.217687, 0.257879, 0.325109, 0.468643, 0.746447", \
            "0.154955, 0.293446, 0.343139, 0.403158, 0.477972, 0.582379, 0.803647", \
            "0.251051, 0.462524, 0.542373, 0.637834, 0.752484, 0.891797, 1.06793" \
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
            "0.00570717, 0.006199, 0.00625407, 0.00629126, 0.00631544, 0.00633055, 0.00633944", \
            "0.00555029, 0.00587421, 0.00599201, 0.00609892, 0.00618422, 0.00624525, 0.00628574", \
            "0.0056613, 0.00578172, 0.00587819, 0.00598883, 0.00609434, 0.00617982, 0.00624153", \
            "0.0060084, 0.00582638, 0.00585069, 0.00591253, 0.00600178, 0.00609622, 0.00617739", \
            "0.00688057, 0.00622801, 0.00611947, 0.00605262, 0.00603835, 0.00607235, 0.00613249", \
            "0.00888298, 0.00746125, 0.00712175, 0.00681118, 0.00655527, 0.00637933, 0.00628816", \
            "0.0132375, 0.010604, 0.00985345, 0.00909668, 0.0083693, 0.0077254, 0.00720961" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0011501, -0.000670815, -0.000624824, -0.000594482, -0.000575037, -0.000563006, -0.000555709", \
            "-0.00135757, -0.000971748, -0.000853921, -0.000755253, -0.000681103, -0.000630178, -0.000597073", \
            "-0.00124548, -0.00107515, -0.000965951, -0.000853814, -0.000756359, -0.000682588, -0.000631526", \
            "-0.000880835, -0.00104187, -0.00100169, -0.00092634, -0.000834155, -0.0007476, -0.000678997", \
            "2.8179e-5, -0.000618683, -0.000724354, -0.000782078, -0.000785747, -0.000749505, -0.000698253", \
            "0.0020824, 0.000702206, 0.000351347, 2.99093e-5, -0.000231096, -0.000407106, -0.000502435", \
            "0.00649394, 0.00403382, 0.00327589, 0.0024929, 0.00173045, 0.0010539, 0.000513087" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00611565;
      rise_capacitance : 0.00611657;
      fall_capacitance : 0.00611472;
      max_transition : 2.5074;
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
