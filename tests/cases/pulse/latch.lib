/* ------------------------------------------------------------------
   latch.lib : made-up latch for the pulse load test
   ------------------------------------------------------------------ */
library (latch_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) { direction : input; capacitance : 0.005; }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
