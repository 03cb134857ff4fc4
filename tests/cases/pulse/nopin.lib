/* ------------------------------------------------------------------
   nopin.lib : latch whose enable is named GATE instead of G
   ------------------------------------------------------------------ */
library (nopin_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (HLATN_X1) {
    area : 135.475;
    pin (D) { direction : input; capacitance : 0.005; }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.002;
    }
    pin (QN) { direction : output; function : "IQN"; }
  }
}
