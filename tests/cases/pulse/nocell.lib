/* ------------------------------------------------------------------
   nocell.lib : library without the latch
   ------------------------------------------------------------------ */
library (nocell_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area : 9.6768;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
