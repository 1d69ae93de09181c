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
            "0.0219846, 0.072064, 0.105906, 0.161676, 0.254919, 0.410229, 0.66902", \
            "0.0465903, 0.106831, 0.140837, 0.196816, 0.290248, 0.445704, 0.704596", \
            "0.0597666, 0.141942, 0.176035, 0.231993, 0.325472, 0.480993, 0.739947", \
            "0.0766165, 0.198336, 0.244505, 0.303115, 0.396532, 0.552051, 0.811043", \
            "0.096544, 0.276174, 0.346191, 0.432485, 0.539505, 0.694959, 0.953842", \
            "0.117949, 0.376815, 0.482666, 0.614363, 0.77742, 0.977043, 1.23997", \
            "0.136763, 0.499832, 0.655483, 0.853647, 1.10275, 1.40867, 1.78159" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123024, 0.0814705, 0.129647, 0.209325, 0.342738, 0.565095, 0.935689", \
            "0.0291905, 0.0829071, 0.129654, 0.209334, 0.34274, 0.565099, 0.93569", \
            "0.0435355, 0.0950858, 0.134785, 0.209547, 0.342754, 0.565102, 0.935695", \
            "0.0658749, 0.134, 0.164136, 0.225237, 0.345279, 0.565099, 0.935693", \
            "0.100867, 0.204616, 0.243305, 0.293494, 0.387644, 0.577655, 0.935695", \
            "0.157257, 0.315552, 0.374751, 0.447139, 0.538893, 0.682919, 0.980884", \
            "0.25251, 0.485733, 0.578552, 0.691445, 0.828888, 0.99847, 1.22926" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207137, 0.0632688, 0.0919996, 0.139369, 0.218583, 0.35054, 0.570428", \
            "0.0455613, 0.0991505, 0.128024, 0.175553, 0.254907, 0.386966, 0.606921", \
            "0.0598241, 0.134735, 0.164271, 0.211744, 0.291107, 0.423196, 0.643184", \
            "0.0793098, 0.190774, 0.232858, 0.285028, 0.364174, 0.496172, 0.716132", \
            "0.104754, 0.270724, 0.334716, 0.413418, 0.510811, 0.643134, 0.862748", \
            "0.137163, 0.379437, 0.476776, 0.597339, 0.746193, 0.928037, 1.15722", \
            "0.177801, 0.522391, 0.667236, 0.850116, 1.07862, 1.3582, 1.69819" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00977328, 0.0649024, 0.103301, 0.166808, 0.273145, 0.450375, 0.745756", \
            "0.0258784, 0.0670299, 0.103322, 0.166815, 0.273153, 0.450379, 0.74576", \
            "0.0394614, 0.080199, 0.109939, 0.167629, 0.273163, 0.450378, 0.745759", \
            "0.0614764, 0.118578, 0.141145, 0.185973, 0.277743, 0.450384, 0.745762", \
            "0.0964659, 0.185457, 0.217403, 0.257659, 0.324833, 0.468307, 0.746073", \
            "0.153054, 0.292866, 0.34271, 0.402841, 0.477731, 0.582128, 0.803331", \
            "0.248358, 0.46159, 0.541692, 0.637342, 0.75213, 0.891531, 1.0677" \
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
            "0.0055693, 0.00607462, 0.00613037, 0.00616788, 0.00619223, 0.00620741, 0.00621635", \
            "0.00542191, 0.00574811, 0.00586692, 0.00597461, 0.00606044, 0.00612178, 0.00616246", \
            "0.00553657, 0.00565561, 0.0057527, 0.00586405, 0.00597017, 0.00605608, 0.00611807", \
            "0.00588865, 0.0057009, 0.00572524, 0.0057874, 0.00587715, 0.00597208, 0.00605365", \
            "0.00676857, 0.00610391, 0.00599468, 0.00592759, 0.00591343, 0.00594778, 0.00600834", \
            "0.00878231, 0.00733981, 0.00699856, 0.00668696, 0.00643056, 0.00625455, 0.0061636", \
            "0.0131513, 0.0104874, 0.00973343, 0.00897438, 0.0082456, 0.00760096, 0.00708493" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00121504, -0.000720859, -0.000674297, -0.000643684, -0.000624109, -0.000612015, -0.000604694", \
            "-0.00141266, -0.00102372, -0.000904775, -0.000805333, -0.000730711, -0.00067952, -0.000646268", \
            "-0.00129653, -0.00112731, -0.0010173, -0.000904372, -0.000806317, -0.000732157, -0.000680861", \
            "-0.000926808, -0.00109345, -0.00105314, -0.000977321, -0.000884567, -0.000797525, -0.000728575", \
            "-1.06667e-5, -0.000668747, -0.000775123, -0.000833042, -0.000836507, -0.000799861, -0.000748198", \
            "0.0020533, 0.000654886, 0.000302276, -2.02232e-5, -0.000281705, -0.000457727, -0.000552786", \
            "0.00647695, 0.00399117, 0.00323001, 0.00244476, 0.00168088, 0.0010036, 0.000462569" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00601474;
      rise_capacitance : 0.00601562;
      fall_capacitance : 0.00601387;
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
