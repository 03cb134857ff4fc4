/* compare case: input A has no capacitance */
library (no_cap) {
  cell (CASE_X1) {
    area : 4.5;
    cell_leakage_power : 12.5;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (T) {
          values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
            "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
            "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
        }
        cell_fall (T) {
          values ("0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
            "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560", \
            "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660");
        }
      }
    }
  }
}
