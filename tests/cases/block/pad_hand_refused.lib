/* one closing parenthesis lost */
library (hand) {
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.011";
          values ( \
            "0.010, 0.020", \
            "0.012, 0.022" \
          );
        }
        cell_fall (t) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.011");
          values ( \
            "0.005, 0.015", \
            "0.007, 0.017" \
          );
        }
        rise_transition (t) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.011");
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
        fall_transition (t) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.011");
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
      }
    }
  }
}
