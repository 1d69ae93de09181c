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
            "0.017014, 0.0490031, 0.0706653, 0.106308, 0.165849, 0.264985, 0.430148", \
            "0.0341116, 0.0823736, 0.104061, 0.1398, 0.199475, 0.298734, 0.463992", \
            "0.042487, 0.110419, 0.137301, 0.173444, 0.233091, 0.332362, 0.497653", \
            "0.0529134, 0.149557, 0.188765, 0.237875, 0.300933, 0.40017, 0.565427", \
            "0.0647467, 0.200619, 0.258139, 0.330868, 0.422393, 0.536355, 0.701649", \
            "0.0761577, 0.263855, 0.346264, 0.452831, 0.589025, 0.759002, 0.969688", \
            "0.0830189, 0.33835, 0.453576, 0.605288, 0.803706, 1.05644, 1.37217" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00916277, 0.0530947, 0.0842644, 0.135816, 0.222135, 0.366, 0.605776", \
            "0.0256519, 0.0597326, 0.0864202, 0.135821, 0.222139, 0.366005, 0.605779", \
            "0.0368153, 0.0784646, 0.0997128, 0.141983, 0.222533, 0.366009, 0.605784", \
            "0.0542509, 0.114762, 0.138758, 0.172537, 0.239404, 0.368993, 0.605779", \
            "0.0823894, 0.17103, 0.20631, 0.250571, 0.308434, 0.412676, 0.619144", \
            "0.129356, 0.256436, 0.309367, 0.375656, 0.458564, 0.563469, 0.725762", \
            "0.211782, 0.388859, 0.466008, 0.56496, 0.690251, 0.845063, 1.03793" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159984, 0.0415157, 0.0587339, 0.0870836, 0.134461, 0.213361, 0.344822", \
            "0.0339109, 0.0764542, 0.0939627, 0.122382, 0.169845, 0.24882, 0.380336", \
            "0.0436153, 0.104241, 0.127805, 0.157758, 0.20517, 0.284128, 0.415648", \
            "0.056837, 0.144514, 0.17925, 0.222434, 0.276518, 0.355314, 0.486732", \
            "0.0741723, 0.199863, 0.251578, 0.316302, 0.397045, 0.496832, 0.629739", \
            "0.0963108, 0.273324, 0.348935, 0.445369, 0.567112, 0.717577, 0.902577", \
            "0.124356, 0.3691, 0.477039, 0.61723, 0.797907, 1.02492, 1.30541" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00714935, 0.0394342, 0.0625846, 0.100872, 0.164981, 0.271831, 0.449913", \
            "0.0222691, 0.0472368, 0.065807, 0.10117, 0.164992, 0.271835, 0.449916", \
            "0.0331796, 0.0660294, 0.080314, 0.109193, 0.166478, 0.271836, 0.449923", \
            "0.0503971, 0.0994427, 0.118068, 0.14212, 0.186762, 0.277893, 0.44992", \
            "0.0786124, 0.152877, 0.180896, 0.21544, 0.259414, 0.32773, 0.470841", \
            "0.125882, 0.236388, 0.279711, 0.332785, 0.39797, 0.478895, 0.588471", \
            "0.208706, 0.368465, 0.434129, 0.516046, 0.617202, 0.739767, 0.889648" \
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
            "0.00722312, 0.00790352, 0.00801245, 0.00809046, 0.0081432, 0.00817706, 0.0081982", \
            "0.00733954, 0.00748271, 0.007611, 0.00775753, 0.00789596, 0.00800716, 0.00808732", \
            "0.00778233, 0.00754528, 0.0075814, 0.00766821, 0.00778842, 0.00791127, 0.00801449", \
            "0.00886294, 0.00804761, 0.00791243, 0.00783464, 0.0078278, 0.00788093, 0.00796209", \
            "0.0113136, 0.00959153, 0.00916479, 0.00877447, 0.00845778, 0.00824823, 0.00814704", \
            "0.0165788, 0.0134946, 0.0125711, 0.0116273, 0.0107136, 0.00990721, 0.00927021", \
            "0.0275392, 0.0226152, 0.0208644, 0.0189553, 0.0169612, 0.0149968, 0.0131858" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00177477, -0.00107529, -0.000986176, -0.000925081, -0.000884922, -0.00085959, -0.000843932", \
            "-0.0017575, -0.00149709, -0.00134829, -0.00120177, -0.00107839, -0.000986946, -0.000924431", \
            "-0.00134159, -0.00148833, -0.00141277, -0.00129822, -0.00117233, -0.00106169, -0.000977485", \
            "-0.000286619, -0.00105515, -0.00115364, -0.00118568, -0.00115381, -0.00108484, -0.00100985", \
            "0.00214112, 0.000407687, 2.85034e-6, -0.000347899, -0.00060968, -0.00076508, -0.000833952", \
            "0.00738742, 0.00421963, 0.00328697, 0.00235747, 0.00148722, 0.000750134, 0.000191291", \
            "0.0183358, 0.0132533, 0.0114455, 0.00949021, 0.00748783, 0.00556756, 0.0038494" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00647679;
      rise_capacitance : 0.00647773;
      fall_capacitance : 0.00647584;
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
