/* verilog case: HLATN_X1, QN = !D while G is high; 150 ps G to QN,
   setup 100 ps for a rising D and 120 ps for a falling D at 0.51636 ns */
library (tiguard_typ_1p20V_25C) {
  cell (HLATN_X1) {
    area : 135.475;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0670, 0.0700, 0.0730, 0.0760", \
"0.0970, 0.1000, 0.1030, 0.1060", \
"0.1270, 0.1300, 0.1330, 0.1360", \
"0.1570, 0.1600, 0.1630, 0.1660");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0870, 0.0900, 0.0930, 0.0960", \
"0.1170, 0.1200, 0.1230, 0.1260", \
"0.1470, 0.1500, 0.1530, 0.1560", \
"0.1770, 0.1800, 0.1830, 0.1860");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.0830, -0.0800, -0.0770, -0.0740", \
"-0.0530, -0.0500, -0.0470, -0.0440", \
"-0.0230, -0.0200, -0.0170, -0.0140", \
"0.0070, 0.0100, 0.0130, 0.0160");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.0730, -0.0700, -0.0670, -0.0640", \
"-0.0430, -0.0400, -0.0370, -0.0340", \
"-0.0130, -0.0100, -0.0070, -0.0040", \
"0.0170, 0.0200, 0.0230, 0.0260");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1700, 0.1800, 0.1900, 0.2000");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ("0.2170, 0.2180, 0.2190, 0.2200, 0.2210, 0.2220, 0.2230", \
"0.2270, 0.2280, 0.2290, 0.2300, 0.2310, 0.2320, 0.2330", \
"0.2370, 0.2380, 0.2390, 0.2400, 0.2410, 0.2420, 0.2430", \
"0.2470, 0.2480, 0.2490, 0.2500, 0.2510, 0.2520, 0.2530", \
"0.2570, 0.2580, 0.2590, 0.2600, 0.2610, 0.2620, 0.2630", \
"0.2670, 0.2680, 0.2690, 0.2700, 0.2710, 0.2720, 0.2730", \
"0.2770, 0.2780, 0.2790, 0.2800, 0.2810, 0.2820, 0.2830");
        }
        cell_fall (delay_7x7) {
          values ("0.1970, 0.1980, 0.1990, 0.2000, 0.2010, 0.2020, 0.2030", \
"0.2070, 0.2080, 0.2090, 0.2100, 0.2110, 0.2120, 0.2130", \
"0.2170, 0.2180, 0.2190, 0.2200, 0.2210, 0.2220, 0.2230", \
"0.2270, 0.2280, 0.2290, 0.2300, 0.2310, 0.2320, 0.2330", \
"0.2370, 0.2380, 0.2390, 0.2400, 0.2410, 0.2420, 0.2430", \
"0.2470, 0.2480, 0.2490, 0.2500, 0.2510, 0.2520, 0.2530", \
"0.2570, 0.2580, 0.2590, 0.2600, 0.2610, 0.2620, 0.2630");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ("0.1170, 0.1180, 0.1190, 0.1200, 0.1210, 0.1220, 0.1230", \
"0.1270, 0.1280, 0.1290, 0.1300, 0.1310, 0.1320, 0.1330", \
"0.1370, 0.1380, 0.1390, 0.1400, 0.1410, 0.1420, 0.1430", \
"0.1470, 0.1480, 0.1490, 0.1500, 0.1510, 0.1520, 0.1530", \
"0.1570, 0.1580, 0.1590, 0.1600, 0.1610, 0.1620, 0.1630", \
"0.1670, 0.1680, 0.1690, 0.1700, 0.1710, 0.1720, 0.1730", \
"0.1770, 0.1780, 0.1790, 0.1800, 0.1810, 0.1820, 0.1830");
        }
        cell_fall (delay_7x7) {
          values ("0.1120, 0.1130, 0.1140, 0.1150, 0.1160, 0.1170, 0.1180", \
"0.1220, 0.1230, 0.1240, 0.1250, 0.1260, 0.1270, 0.1280", \
"0.1320, 0.1330, 0.1340, 0.1350, 0.1360, 0.1370, 0.1380", \
"0.1420, 0.1430, 0.1440, 0.1450, 0.1460, 0.1470, 0.1480", \
"0.1520, 0.1530, 0.1540, 0.1550, 0.1560, 0.1570, 0.1580", \
"0.1620, 0.1630, 0.1640, 0.1650, 0.1660, 0.1670, 0.1680", \
"0.1720, 0.1730, 0.1740, 0.1750, 0.1760, 0.1770, 0.1780");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
