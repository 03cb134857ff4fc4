/* ------------------------------------------------------------------
   pulse_pair.lib : made-up pulse generator and latch for OpenSTA
   ------------------------------------------------------------------ */
library (pulse_pair_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (CHECK_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1.0");
    index_2 ("0.01, 1.0");
  }
  lu_table_template (WIDTH_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 1.0");
  }
  cell (PULSEGEN_X1) {
    area : 50;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_2) {
          index_1 ("0.01, 1.0");
          values ("0.9, 1.1");
        }
        fall_constraint (WIDTH_2) {
          index_1 ("0.01, 1.0");
          values ("0.6, 0.8");
        }
      }
    }
    pin (P) {
      direction : output;
      pulse_clock : rise_triggered_high_pulse;
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.30, 0.40", "0.50, 0.60");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.20", "0.02, 0.20");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("1.10, 1.20", "1.30, 1.40");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.30", "0.03, 0.30");
        }
      }
    }
  }
  cell (HLATN_X1) {
    area : 120;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (CHECK_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.01, 1.0");
          values ("0.10, 0.10", "0.10, 0.10");
        }
        fall_constraint (CHECK_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.01, 1.0");
          values ("0.12, 0.12", "0.12, 0.12");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (CHECK_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.01, 1.0");
          values ("-0.05, -0.05", "-0.05, -0.05");
        }
        fall_constraint (CHECK_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.01, 1.0");
          values ("-0.04, -0.04", "-0.04, -0.04");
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
        rise_constraint (WIDTH_2) {
          index_1 ("0.01, 1.0");
          values ("0.60, 0.90");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.08, 0.20", "0.12, 0.24");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.30", "0.05, 0.32");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.07, 0.18", "0.11, 0.22");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.25", "0.05, 0.27");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.09, 0.21", "0.13, 0.25");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.30", "0.05, 0.32");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.08, 0.19", "0.12, 0.23");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.25", "0.05, 0.27");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
