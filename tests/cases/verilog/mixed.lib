/* verilog case: outputs and inputs interleaved, supplies first and last */
library (tiguard_typ_1p20V_25C) {
  cell (MIXED_X1) {
    pg_pin (VDD) { pg_type : primary_power; }
    pin (B) { direction : input; }
    pin (ZN) { direction : output; function : "!(B|A)"; }
    pin (A) { direction : input; }
    pin (Z) { direction : output; function : "B|A"; }
    pg_pin (VSS) { pg_type : primary_ground; }
  }
}
