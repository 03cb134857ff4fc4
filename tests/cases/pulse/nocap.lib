/* ------------------------------------------------------------------
   nocap.lib : latch whose GATE pin has no capacitance
   ------------------------------------------------------------------ */
library (nocap_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) { direction : input; capacitance : 0.005; }
    pin (GATE) {
      clock : true;
      direction : input;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
