/* latch.lib : compare case, one latch with a distinct entry in every table */
library (latch_case) {
  cell (CASE_X1) {
    area : 30;
    cell_leakage_power : 12.5;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (c4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.9, 0.9, 0.9, 0.9", "0.9, 0.21, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9" );
        }
        fall_constraint (c4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.9, 0.9, 0.9, 0.9", "0.9, 0.22, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9" );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (c4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.9, 0.9, 0.9, 0.9", "0.9, -0.23, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9" );
        }
        fall_constraint (c4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.9, 0.9, 0.9, 0.9", "0.9, -0.24, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9" );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (w4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.9, 0.25, 0.9, 0.9" );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (scalar7) {
          values ( "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.11, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9" );
        }
        cell_fall (scalar7) {
          values ( "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.12, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9" );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar7) {
          values ( "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.13, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9" );
        }
        cell_fall (scalar7) {
          values ( "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.14, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9" );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
