library (long_row) {
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (inv) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (passive_2) {
          values ("0.5, 0.6, 0.7");
        }
      }
    }
  }
}
