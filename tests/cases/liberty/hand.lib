/* a small library for char/liberty_read.py */
library (hand) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.02, 0.04");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02");
    index_2 ("0.002, 0.022");
  }
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.0018, 0.0024);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0017, 0.0022);
      internal_power () {
        rise_power (scalar) {
          values ("0.9");
        }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.010, 0.020", "0.012, 0.022");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.06");
          index_2 ("0.003, 0.013");
          values ("0.005, 0.015", "0.007, 0.017");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_power (scalar) {
          values ("0.5");
        }
      }
    }
  }
  cell (dff) {
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.1, 0.2, 0.3");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.04");
        }
      }
    }
  }
}
