/* Hand-made Liberty for the logic power tests: flat tables with round
   energies (pJ), so every answer can be worked by hand. */
library (tiny) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_voltage : 2.0;
  power_lut_template ("pin_1") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 1.0");
  }
  cell ("tiny_dff") {
    cell_leakage_power : 1.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.002;
      internal_power () {
        rise_power ("pin_1") {
          values ("0.010, 0.030");
        }
        fall_power ("pin_1") {
          values ("0.020, 0.020");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power ("out_2") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.004, 0.004", \
                  "0.004, 0.004");
        }
        fall_power ("out_2") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.006, 0.006", \
                  "0.006, 0.006");
        }
      }
    }
  }
  cell ("tiny_and2") {
    cell_leakage_power : 0.5;
    pin ("A") {
      direction : "input";
      capacitance : 0.001;
      internal_power () {
        rise_power ("pin_1") {
          values ("0.001, 0.001");
        }
        fall_power ("pin_1") {
          values ("0.003, 0.003");
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("X") {
      direction : "output";
      function : "(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power ("out_2") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
        fall_power ("out_2") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.005, 0.005", \
                  "0.005, 0.005");
        }
      }
    }
  }
}
