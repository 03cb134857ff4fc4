/* verilog case: the statetable of C2_X1 has no row for H H */
library (tiguard_typ_1p20V_25C) {
  cell (C2_X1) {
    area : 26.6112;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
              L H : - : N, \
              H L : - : N";
    }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
    }
  }
}
