/* ------------------------------------------------------------------
   nocap.lib : latch whose G pin has no capacitance
   ------------------------------------------------------------------ */
library (nocap_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (HLATN_X1) {
    area : 135.475;
    pin (D) { direction : input; capacitance : 0.005; }
    pin (G) {
      clock : true;
      direction : input;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (QN) { direction : output; function : "IQN"; }
  }
}
