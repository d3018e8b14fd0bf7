// Our inverter with cell_rise on an index_2 the kit does not have
library ("other_index") {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  nom_voltage : 1.20 ;
  nom_temperature : 25 ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.4") ;
    index_2 ("0.01, 0.05") ;
  }
  cell ("ours_inv") {
    cell_leakage_power : 0.08 ;
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_2 ("0.01, 0.06") ;
          values ("1, 4", "6, 16") ;
        }
        cell_fall (delay_2x2) {
          /* twice the kit everywhere */
          values ("4, 8", "12, 16") ;
        }
        fall_transition (delay_2x2) {
          values ("1, 2", "3, 4") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (delay_2x2) {
          values ("0.02, 0.04", "0.06, 0.08") ;
        }
        fall_power (delay_2x2) {
          values ("0.005, 0.01", "0.015, 0.02") ;
        }
      }
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004 ;
      rise_capacitance : 0.006 ;
      fall_capacitance : 0.002 ;
    }
  }
}
