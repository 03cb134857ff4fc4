/* ------------------------------------------------------------------
   pulsegen_ps.lib : the same library in ps, fF and nW
   ------------------------------------------------------------------ */
library (pulsegen_ps_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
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
  lu_table_template (DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200, 400");
    index_2 ("1, 21");
  }
  power_lut_template (POWER_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("1, 21");
    index_2 ("100, 200, 400");
  }
  lu_table_template (WIDTH_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("18.6, 516.36, 1263, 2507.4");
  }
  cell (PULSEGEN_X1) {
    area : 45.9648;
    cell_leakage_power : 0.275;
    leakage_power () {
      when : "!CLK";
      value : 0.28;
    }
    leakage_power () {
      when : "CLK";
      value : 0.27;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 5.9;
      rise_capacitance : 6;
      fall_capacitance : 5.8;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_4) {
          index_1 ("18.6, 516.36, 1263, 2507.4");
          values ("900, 1000, 1100, 1300");
        }
        fall_constraint (WIDTH_4) {
          index_1 ("18.6, 516.36, 1263, 2507.4");
          values ("600, 700, 800, 1000");
        }
      }
    }
    pin (P) {
      direction : output;
      pulse_clock : rise_triggered_high_pulse;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x2) {
          index_1 ("100, 200, 400");
          index_2 ("1, 21");
          values ("100, 200", "300, 400", "9000, 9000");
        }
        rise_transition (DELAY_3x2) {
          index_1 ("100, 200, 400");
          index_2 ("1, 21");
          values ("20, 60", "40, 80", "9000, 9000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (DELAY_3x2) {
          index_1 ("100, 200, 400");
          index_2 ("1, 21");
          values ("600, 620", "700, 720", "9000, 9000");
        }
        fall_transition (DELAY_3x2) {
          index_1 ("100, 200, 400");
          index_2 ("1, 21");
          values ("30, 50", "30, 50", "9000, 9000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x3) {
          index_1 ("1, 21");
          index_2 ("100, 200, 400");
          values ("30, 32, 9000", "34, 36, 9000");
        }
        fall_power (POWER_2x3) {
          index_1 ("1, 21");
          index_2 ("100, 200, 400");
          values ("18, 20, 9000", "18, 20, 9000");
        }
      }
    }
  }
  cell (HLATN_X1) {
    area : 135.475;
    pin (D) {
      direction : input;
      capacitance : 1.5;
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 2;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_4) {
          index_1 ("18.6, 516.36, 1263, 2507.4");
          values ("400, 500, 600, 800");
        }
      }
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
