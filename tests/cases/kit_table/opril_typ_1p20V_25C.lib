/* two-by-two tables for tests/test_kit_table.py, written for the test */
library (opril_typ_1p20V_25C) {
  cell (buf) {
    area : 10;
    cell_leakage_power : 100;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.3, 0.5");
        }
        cell_fall (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
