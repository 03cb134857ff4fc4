/* ------------------------------------------------------------------
   latch.lib : made-up latch for the pulse load test
   ------------------------------------------------------------------ */
library (latch_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area : 9.6768;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (HLATN_X1) {
    area : 135.475;
    pin (D) { direction : input; capacitance : 0.005; }
    pin (G) {
      clock : true;
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (QN) { direction : output; function : "IQN"; }
  }
}
