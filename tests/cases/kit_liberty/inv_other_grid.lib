/* sg13g2_inv_1 on a 2 x 2 grid, not the kit's 7 x 7 */
library (other_grid) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.02, 0.08", "0.04, 0.13");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.07", "0.04, 0.12");
        }
        rise_transition (delay_2x2) {
          values ("0.013, 0.10", "0.029, 0.11");
        }
        fall_transition (delay_2x2) {
          values ("0.010, 0.075", "0.025, 0.089");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.0015, 0.0020", "0.0015, 0.0017");
        }
        fall_power (energy_2x2) {
          values ("0.0015, 0.0020", "0.0014, 0.0018");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      rise_capacitance_range (0.0026, 0.0033);
      fall_capacitance : 0.0028;
      fall_capacitance_range (0.0026, 0.0032);
    }
  }
}
