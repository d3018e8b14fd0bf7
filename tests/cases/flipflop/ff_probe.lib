/* ff_probe, written for the test: a flip-flop's Liberty, cut down */
library (ff_probe_tt) {
  lu_table_template (delay_sense) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3");
    index_2 ("0.001, 0.01, 0.3");
  }
  lu_table_template (constraint_sense) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.7");
    index_2 ("0.0186, 0.3");
  }
  cell (ff_probe) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sense) {
          values ("-0.05, -0.06", "-0.07, -0.08");
        }
        fall_constraint (constraint_sense) {
          values ("-0.04, -0.06", "-0.07, -0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sense) {
          values ("0.06, 0.07", "0.08, 0.09");
        }
        fall_constraint (constraint_sense) {
          values ("0.05, 0.07", "0.08, 0.09");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sense) {
          values ("-0.04, -0.06", "-0.07, -0.08");
        }
        fall_constraint (constraint_sense) {
          values ("-0.05, -0.06", "-0.07, -0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sense) {
          values ("0.05, 0.07", "0.08, 0.09");
        }
        fall_constraint (constraint_sense) {
          values ("0.06, 0.07", "0.08, 0.09");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_sense) {
          values ("0.14, 0.15, 0.30", "0.2, 0.25, 0.4");
        }
        cell_fall (delay_sense) {
          values ("0.13, 0.16, 0.31", "0.2, 0.25, 0.4");
        }
      }
    }
  }
}
