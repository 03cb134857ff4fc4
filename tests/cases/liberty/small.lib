/* ------------------------------------------------------------------
   small.lib : hand-written library for the reader tests
   ------------------------------------------------------------------ */
library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns"; nom_voltage : 1.2;
  capacitive_load_unit (1, pf);
  comment : "inverter, nand and filler; commas kept";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1") }
  cell (NAND2_X1) {
    area : 7.2576;   /* no spacing rule checked here */
    pg_pin (VDD) { pg_type : primary_power; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : \
        "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
        cell_fall (scalar) { values ("0.25") }
      }
    }
  }
  cell (FILL_X1) { area : 1.8 }
}
