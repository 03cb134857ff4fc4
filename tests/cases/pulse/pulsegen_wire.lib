/* ------------------------------------------------------------------
   pulsegen_wire.lib : made-up PULSEGEN_X1 for the latches and wire
   ------------------------------------------------------------------ */
library (pulsegen_wire_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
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
  lu_table_template (DELAY_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.021, 0.041");
  }
  power_lut_template (POWER_3x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.021, 0.041");
    index_2 ("0.0186, 0.1, 0.2, 0.4");
  }
  lu_table_template (WIDTH_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (PULSEGEN_X1) {
    area : 45.9648;
    cell_leakage_power : 275;
    leakage_power () {
      when : "!CLK";
      value : 280;
    }
    leakage_power () {
      when : "CLK";
      value : 270;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0059;
      rise_capacitance : 0.006;
      fall_capacitance : 0.0058;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.90, 1.00, 1.10, 1.30");
        }
        fall_constraint (WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.60, 0.70, 0.80, 1.00");
        }
      }
    }
    pin (P) {
      direction : output;
      pulse_clock : rise_triggered_high_pulse;
      max_capacitance : 0.03;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_4x3) {
          index_1 ("0.0186, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.021, 0.041");
          values ("0.90, 1.00, 1.10", "0.95, 1.05, 1.15", "1.00, 1.10, 1.20", "9, 9, 9");
        }
        rise_transition (DELAY_4x3) {
          index_1 ("0.0186, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.021, 0.041");
          values ("0.02, 0.06, 0.10", "0.02, 0.06, 0.10", "0.04, 0.08, 0.12", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (DELAY_4x3) {
          index_1 ("0.0186, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.021, 0.041");
          values ("1.60, 1.62, 1.64", "1.60, 1.62, 1.64", "1.70, 1.72, 1.74", "9, 9, 9");
        }
        fall_transition (DELAY_4x3) {
          index_1 ("0.0186, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.021, 0.041");
          values ("0.03, 0.05, 0.07", "0.03, 0.05, 0.07", "0.03, 0.05, 0.07", "9, 9, 9");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x4) {
          index_1 ("0.001, 0.021, 0.041");
          index_2 ("0.0186, 0.1, 0.2, 0.4");
          values ("0.030, 0.030, 0.032, 9", "0.034, 0.034, 0.036, 9", "0.038, 0.038, 0.040, 9");
        }
        fall_power (POWER_3x4) {
          index_1 ("0.001, 0.021, 0.041");
          index_2 ("0.0186, 0.1, 0.2, 0.4");
          values ("0.018, 0.018, 0.020, 9", "0.018, 0.018, 0.020, 9", "0.018, 0.018, 0.020, 9");
        }
      }
    }
  }
  cell (HLATN_X1) {
    area : 135.475;
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
