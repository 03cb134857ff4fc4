/* ------------------------------------------------------------------
   nocell.lib : library without the latch
   ------------------------------------------------------------------ */
library (nocell_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
