/* verilog case: AOI21_X1 whose A1 arc has its rise and fall tables swapped */
library (tiguard_typ_1p20V_25C) {
  cell (AOI21_X1) {
    area : 16.9344;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B)";
    timing () {
      related_pin : "A1";
      timing_sense : negative_unate;
      cell_fall (delay_7x7) {
        values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
"0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
"0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
"0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
"0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
"0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
"0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660");
      }
      cell_rise (delay_7x7) {
        values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
"0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
"0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
"0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
"0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
"0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
"0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
      }
    }
    }
  }
}
