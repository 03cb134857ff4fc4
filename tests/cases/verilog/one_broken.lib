/* verilog case: AOI21_X1 and BROKEN_X1, whose A1 cell_rise table has 6 rows */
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
      cell_rise (delay_7x7) {
        values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
"0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
"0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
"0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
"0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
"0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
"0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660");
      }
      cell_fall (delay_7x7) {
        values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
"0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
"0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
"0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
"0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
"0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
"0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
      }
    }
    timing () {
      related_pin : "A2";
      timing_sense : negative_unate;
      cell_rise (delay_7x7) {
        values ("0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
"0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
"0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
"0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
"0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
"0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560", \
"0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660");
      }
      cell_fall (delay_7x7) {
        values ("0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
"0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
"0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
"0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
"0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
"0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
"0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660");
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      cell_rise (delay_7x7) {
        values ("0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060", \
"0.3100, 0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160", \
"0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
"0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
"0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
"0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
"0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660");
      }
      cell_fall (delay_7x7) {
        values ("0.7000, 0.7010, 0.7020, 0.7030, 0.7040, 0.7050, 0.7060", \
"0.7100, 0.7110, 0.7120, 0.7130, 0.7140, 0.7150, 0.7160", \
"0.7200, 0.7210, 0.7220, 0.7230, 0.7240, 0.7250, 0.7260", \
"0.7300, 0.7310, 0.7320, 0.7330, 0.7340, 0.7350, 0.7360", \
"0.7400, 0.7410, 0.7420, 0.7430, 0.7440, 0.7450, 0.7460", \
"0.7500, 0.7510, 0.7520, 0.7530, 0.7540, 0.7550, 0.7560", \
"0.7600, 0.7610, 0.7620, 0.7630, 0.7640, 0.7650, 0.7660");
      }
    }
    }
  }
  cell (BROKEN_X1) {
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
      cell_rise (delay_7x7) {
        values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
"0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
"0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
"0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
"0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
"0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560");
      }
      cell_fall (delay_7x7) {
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
