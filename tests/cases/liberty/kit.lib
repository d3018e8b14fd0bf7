/* A kit-like library of one inverter, its numbers written for the test */
library (kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (inv) {
    area : 5.4432;
    cell_leakage_power : 40;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "2, 4", \
            "6, 8" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "0.5, 1", \
            "1.5, 2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
        fall_power (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.004;
      internal_power () {
        rise_power (passive_2) {
          values ("0.5, 0.6");
        }
      }
    }
  }
}
