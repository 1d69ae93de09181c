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
            "0.0165993, 0.0485742, 0.0702332, 0.105874, 0.165412, 0.264547, 0.429708", \
            "0.033028, 0.0819654, 0.10365, 0.139382, 0.199049, 0.298303, 0.463558", \
            "0.0410214, 0.109865, 0.136856, 0.173029, 0.232671, 0.331939, 0.497224", \
            "0.0509775, 0.148791, 0.188162, 0.237394, 0.300524, 0.399754, 0.565004", \
            "0.0621983, 0.199544, 0.25728, 0.3302, 0.421871, 0.535945, 0.701236", \
            "0.0727715, 0.262367, 0.345072, 0.451884, 0.588287, 0.758431, 0.969243", \
            "0.0785962, 0.336326, 0.451932, 0.60397, 0.802664, 1.05563, 1.37155" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00883816, 0.0526322, 0.0838018, 0.135353, 0.221672, 0.365538, 0.605314", \
            "0.025079, 0.0593999, 0.0860303, 0.135364, 0.221681, 0.365539, 0.605315", \
            "0.0359875, 0.0782117, 0.0994079, 0.141599, 0.222086, 0.36555, 0.60532", \
            "0.0530847, 0.114365, 0.138474, 0.172239, 0.239027, 0.368562, 0.605319", \
            "0.080734, 0.170434, 0.205885, 0.250248, 0.308156, 0.412341, 0.618731", \
            "0.127042, 0.255542, 0.308701, 0.375159, 0.458198, 0.563195, 0.725452", \
            "0.208822, 0.38756, 0.465003, 0.564197, 0.689687, 0.844651, 1.03762" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156529, 0.0411696, 0.0583859, 0.0867339, 0.13411, 0.213009, 0.34447", \
            "0.0329288, 0.0760969, 0.0936299, 0.122043, 0.169501, 0.248473, 0.379987", \
            "0.0423467, 0.103759, 0.127423, 0.157425, 0.204832, 0.283785, 0.415302", \
            "0.0550481, 0.143836, 0.178719, 0.222012, 0.276188, 0.354978, 0.486391", \
            "0.0717372, 0.198895, 0.250813, 0.31571, 0.396587, 0.496474, 0.629405", \
            "0.0930416, 0.271951, 0.347844, 0.444519, 0.566459, 0.717075, 0.902188", \
            "0.120033, 0.367195, 0.475508, 0.616019, 0.796963, 1.0242, 1.30485" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00692098, 0.0390913, 0.0622413, 0.100528, 0.164638, 0.271487, 0.44957", \
            "0.0218835, 0.0470305, 0.0655256, 0.100841, 0.164644, 0.271494, 0.449574", \
            "0.0325099, 0.0658431, 0.080094, 0.108922, 0.16616, 0.271497, 0.449581", \
            "0.0494668, 0.0991745, 0.117857, 0.141954, 0.186528, 0.277592, 0.449574", \
            "0.0771655, 0.152418, 0.180575, 0.215212, 0.259237, 0.327508, 0.470561", \
            "0.123749, 0.235658, 0.27917, 0.332408, 0.397705, 0.478704, 0.588282", \
            "0.205862, 0.367362, 0.433299, 0.515435, 0.616762, 0.739462, 0.889432" \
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
            "0.00690742, 0.00758415, 0.0076914, 0.00776794, 0.00781957, 0.00785266, 0.00787329", \
            "0.0070489, 0.00717695, 0.00730148, 0.00744417, 0.00757905, 0.00768739, 0.00776545", \
            "0.00750148, 0.00724533, 0.00727763, 0.00736027, 0.00747618, 0.00759513, 0.00769522", \
            "0.00859627, 0.00775376, 0.00761466, 0.00753283, 0.00752158, 0.00757013, 0.00764706", \
            "0.0110661, 0.00930493, 0.00887331, 0.00847871, 0.00815781, 0.00794379, 0.00783788", \
            "0.0163544, 0.0132182, 0.0122876, 0.0113381, 0.0104197, 0.00960899, 0.00896752", \
            "0.0273404, 0.0223541, 0.0205926, 0.0186749, 0.0166743, 0.0147047, 0.0128893" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00184736, -0.00114766, -0.00105983, -0.000999848, -0.000960519, -0.00093575, -0.000920459", \
            "-0.00180119, -0.00155703, -0.00141195, -0.00126901, -0.0011487, -0.0010596, -0.000998731", \
            "-0.00137445, -0.00154175, -0.00147045, -0.00136026, -0.00123851, -0.00113134, -0.00104973", \
            "-0.000304237, -0.00110142, -0.00120438, -0.00124107, -0.00121403, -0.00114966, -0.00107854", \
            "0.00214366, 0.000369513, -4.06368e-5, -0.000396208, -0.000662878, -0.000823364, -0.000897178", \
            "0.0074141, 0.0041926, 0.0032522, 0.00231659, 0.0014411, 0.000699011, 0.000134983", \
            "0.0183891, 0.0132424, 0.0114234, 0.00945894, 0.00744948, 0.00552355, 0.00380026" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00625168;
      rise_capacitance : 0.00625256;
      fall_capacitance : 0.0062508;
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
