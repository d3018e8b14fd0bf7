/* ours.lib with a garbled number */
library (pulse_case_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_sense) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3");
    index_2 ("0.001, 0.1, 0.3");
  }
  lu_table_template (pulse_sense) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.3");
  }
  cell (dr2cmos_1) {
    area : 25.8048;
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_sense) {
          index_1 ("0.0186, 0.3");
          values ("0.2, 0.3x");
        }
        fall_constraint (pulse_sense) {
          index_1 ("0.0186, 0.3");
          values ("0.1, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_sense) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.001, 0.1, 0.3");
          values ("0.2, 1.0, 3.0", "0.3, 1.1, 3.1");
        }
        cell_fall (delay_sense) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.001, 0.1, 0.3");
          values ("0.25, 0.9, 3.5", "0.35, 1.0, 3.6");
        }
      }
    }
  }
}
