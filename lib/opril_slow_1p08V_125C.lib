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
            "0.0226659, 0.072743, 0.106589, 0.162362, 0.255606, 0.410918, 0.66971", \
            "0.0479016, 0.10748, 0.141499, 0.197484, 0.290924, 0.446385, 0.705282", \
            "0.0616393, 0.142625, 0.17668, 0.23265, 0.326139, 0.481668, 0.740628", \
            "0.0792223, 0.19928, 0.245248, 0.303761, 0.397186, 0.552717, 0.811715", \
            "0.100136, 0.277552, 0.347257, 0.433311, 0.540147, 0.695609, 0.954504", \
            "0.122822, 0.378804, 0.484219, 0.615555, 0.778331, 0.977744, 1.24062", \
            "0.14327, 0.502644, 0.657717, 0.855382, 1.10407, 1.40967, 1.78236" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0130136, 0.0821845, 0.130362, 0.210039, 0.343453, 0.56581, 0.936404", \
            "0.029874, 0.0835633, 0.130378, 0.210046, 0.343458, 0.565813, 0.936406", \
            "0.0443729, 0.0956011, 0.135382, 0.210228, 0.343468, 0.565812, 0.936408", \
            "0.067239, 0.134425, 0.164541, 0.225797, 0.345933, 0.565818, 0.936406", \
            "0.103004, 0.205236, 0.243749, 0.293868, 0.38815, 0.578275, 0.936409", \
            "0.160306, 0.316547, 0.375445, 0.447645, 0.539275, 0.683379, 0.981471", \
            "0.256708, 0.487299, 0.579698, 0.692264, 0.82947, 0.998886, 1.22967" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213057, 0.0638514, 0.0925848, 0.139956, 0.219172, 0.35113, 0.571018", \
            "0.0467883, 0.0997107, 0.128593, 0.176129, 0.255487, 0.387549, 0.607508", \
            "0.0615327, 0.13535, 0.164827, 0.212307, 0.291679, 0.423776, 0.643768", \
            "0.081712, 0.191641, 0.23353, 0.285577, 0.364735, 0.496742, 0.71671", \
            "0.108135, 0.27198, 0.335682, 0.414164, 0.511391, 0.643691, 0.863315", \
            "0.141809, 0.381263, 0.478194, 0.598426, 0.747021, 0.928675, 1.15777", \
            "0.184081, 0.525011, 0.669298, 0.851709, 1.07983, 1.35912, 1.69889" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103381, 0.0654719, 0.103871, 0.167378, 0.273715, 0.450944, 0.746326", \
            "0.026413, 0.0675169, 0.103881, 0.16739, 0.273718, 0.450948, 0.746328", \
            "0.0402707, 0.0805076, 0.110372, 0.168169, 0.273734, 0.450953, 0.746332", \
            "0.0626743, 0.11887, 0.141429, 0.186368, 0.278255, 0.450951, 0.74633", \
            "0.0983875, 0.185948, 0.217752, 0.257915, 0.325185, 0.468781, 0.746634", \
            "0.155908, 0.29367, 0.343283, 0.403238, 0.478013, 0.582433, 0.803761", \
            "0.25241, 0.462946, 0.542656, 0.638013, 0.752587, 0.89185, 1.06796" \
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
            "0.00583205, 0.00633535, 0.00639196, 0.0064302, 0.00645508, 0.00647063, 0.0064798", \
            "0.00566496, 0.00600051, 0.00612187, 0.00623199, 0.00631986, 0.00638273, 0.00642446", \
            "0.0057732, 0.0059035, 0.00600352, 0.00611791, 0.00622685, 0.00631508, 0.00637876", \
            "0.00611702, 0.00594398, 0.00597123, 0.00603662, 0.00612976, 0.00622785, 0.00631201", \
            "0.00698463, 0.00634213, 0.00623591, 0.00617189, 0.00616111, 0.00619904, 0.00626303", \
            "0.00898074, 0.00757218, 0.00723483, 0.00692656, 0.00667338, 0.00650077, 0.00641348", \
            "0.0133276, 0.0107112, 0.00996324, 0.00920877, 0.00848371, 0.00784241, 0.00732976" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00115075, -0.000660848, -0.000613597, -0.000582405, -0.000562406, -0.000550029, -0.000542518", \
            "-0.00137, -0.000971126, -0.000849794, -0.000748173, -0.000671789, -0.00061932, -0.000585207", \
            "-0.00126108, -0.0010794, -0.000966338, -0.000850438, -0.000749778, -0.000673601, -0.000620877", \
            "-0.000899829, -0.00105105, -0.0010074, -0.000928061, -0.000831848, -0.000741816, -0.000670563", \
            "4.93651e-6, -0.000631969, -0.000734937, -0.000789292, -0.000788933, -0.000748493, -0.00069349", \
            "0.0020537, 0.000685407, 0.000336865, 1.80515e-5, -0.000239718, -0.000411803, -0.000502855", \
            "0.00645871, 0.00401331, 0.0032579, 0.00247732, 0.00171745, 0.00104397, 0.000506894" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00623985;
      rise_capacitance : 0.00624079;
      fall_capacitance : 0.00623891;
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
