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
            "0.0168199, 0.0487755, 0.0704323, 0.106072, 0.165609, 0.264744, 0.429905", \
            "0.0336795, 0.0821687, 0.103851, 0.139582, 0.199248, 0.298501, 0.463756", \
            "0.0419109, 0.110159, 0.13708, 0.173232, 0.232872, 0.332137, 0.497421", \
            "0.05218, 0.149222, 0.188487, 0.23764, 0.300724, 0.399954, 0.565203", \
            "0.0638256, 0.200177, 0.257771, 0.330567, 0.422143, 0.536146, 0.701435", \
            "0.074955, 0.263272, 0.345782, 0.452432, 0.588699, 0.758735, 0.969466", \
            "0.0814532, 0.337589, 0.452943, 0.604763, 0.803275, 1.05609, 1.37189" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00907396, 0.0529368, 0.0841078, 0.135659, 0.221978, 0.365844, 0.60562", \
            "0.0254893, 0.0596439, 0.0863041, 0.135665, 0.221985, 0.365847, 0.605621", \
            "0.0365206, 0.0783951, 0.099634, 0.141868, 0.222384, 0.365854, 0.605627", \
            "0.0538853, 0.114646, 0.138684, 0.172459, 0.239292, 0.368854, 0.605623", \
            "0.08183, 0.170839, 0.206185, 0.250482, 0.308361, 0.412583, 0.619014", \
            "0.128573, 0.256144, 0.309154, 0.375501, 0.458456, 0.563397, 0.725679", \
            "0.210768, 0.388422, 0.465677, 0.564713, 0.690074, 0.844941, 1.03784" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158351, 0.041329, 0.0585436, 0.0868909, 0.134267, 0.213166, 0.344626", \
            "0.033515, 0.0762742, 0.0937895, 0.122202, 0.169659, 0.24863, 0.380143", \
            "0.0431237, 0.104015, 0.127617, 0.157584, 0.204991, 0.283943, 0.415459", \
            "0.0561595, 0.144218, 0.179006, 0.222228, 0.276347, 0.355136, 0.486549", \
            "0.0732936, 0.199466, 0.25125, 0.316035, 0.396826, 0.49665, 0.629563", \
            "0.0951507, 0.272787, 0.348494, 0.445014, 0.566824, 0.717342, 0.902384", \
            "0.122836, 0.368385, 0.476448, 0.616749, 0.797517, 1.02461, 1.30515" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00709401, 0.0393179, 0.0624675, 0.100756, 0.164865, 0.271715, 0.449797", \
            "0.0221427, 0.0471877, 0.0657279, 0.101063, 0.164874, 0.27172, 0.4498", \
            "0.0329629, 0.0659857, 0.0802621, 0.109113, 0.166377, 0.271721, 0.449807", \
            "0.0501106, 0.0993813, 0.118025, 0.142093, 0.186704, 0.277802, 0.449802", \
            "0.0781554, 0.152739, 0.180815, 0.215392, 0.259379, 0.327679, 0.47076", \
            "0.125189, 0.236155, 0.279547, 0.332683, 0.397907, 0.478859, 0.588434", \
            "0.207755, 0.368103, 0.433864, 0.51586, 0.617076, 0.739691, 0.889602" \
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
            "0.00707442, 0.0077386, 0.00784465, 0.00792055, 0.00797184, 0.00800476, 0.00802531", \
            "0.00720219, 0.00733272, 0.00745647, 0.00759826, 0.00773236, 0.00784015, 0.00791786", \
            "0.00764876, 0.00740027, 0.00743255, 0.00751475, 0.00763001, 0.00774834, 0.00784795", \
            "0.00873459, 0.00790689, 0.00776871, 0.00768719, 0.00767577, 0.00772386, 0.00780027", \
            "0.0111921, 0.00945476, 0.00902531, 0.00863204, 0.00831176, 0.0080978, 0.00799159", \
            "0.0164653, 0.0133623, 0.0124357, 0.011489, 0.0105724, 0.00976258, 0.0091214", \
            "0.0274346, 0.0224887, 0.0207339, 0.0188212, 0.0168241, 0.0148567, 0.0130425" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00176911, -0.00108517, -0.000998374, -0.000938906, -0.000899832, -0.000875189, -0.00085996", \
            "-0.00173812, -0.00149254, -0.00134859, -0.00120666, -0.00108708, -0.000998453, -0.000937854", \
            "-0.00131791, -0.00147787, -0.00140689, -0.00129739, -0.00117639, -0.00106981, -0.000988602", \
            "-0.000257249, -0.00103936, -0.00114153, -0.00117812, -0.00115145, -0.00108763, -0.00101701", \
            "0.00217773, 0.000428122, 2.0166e-5, -0.000334157, -0.000600358, -0.000760948, -0.00083515", \
            "0.00743249, 0.00424505, 0.00330896, 0.00237622, 0.00150246, 0.000761177, 0.00019729", \
            "0.0183901, 0.013285, 0.0114729, 0.00951375, 0.00750792, 0.0055842, 0.00386208" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00635258;
      rise_capacitance : 0.00635351;
      fall_capacitance : 0.00635165;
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
