/* verilog case: the centre cell_fall of P is 1 ps after its cell_rise */
library (tiguard_typ_1p20V_25C) {
  cell (PULSEGEN_X1) {
    area : 45.9648;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (CLK) { direction : input; clock : true; }
    pin (P) {
      direction : output;
      pulse_clock : rise_triggered_high_pulse;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x5) {
          values ("0.2050, 0.2060, 0.2070, 0.2080, 0.2090", \
"0.2150, 0.2160, 0.2170, 0.2180, 0.2190", \
"0.2250, 0.2260, 0.2270, 0.2280, 0.2290", \
"0.2350, 0.2360, 0.2370, 0.2380, 0.2390", \
"0.2450, 0.2460, 0.2470, 0.2480, 0.2490", \
"0.2550, 0.2560, 0.2570, 0.2580, 0.2590", \
"0.2650, 0.2660, 0.2670, 0.2680, 0.2690");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_7x5) {
          values ("0.2060, 0.2070, 0.2080, 0.2090, 0.2100", \
"0.2160, 0.2170, 0.2180, 0.2190, 0.2200", \
"0.2260, 0.2270, 0.2280, 0.2290, 0.2300", \
"0.2360, 0.2370, 0.2380, 0.2390, 0.2400", \
"0.2460, 0.2470, 0.2480, 0.2490, 0.2500", \
"0.2560, 0.2570, 0.2580, 0.2590, 0.2600", \
"0.2660, 0.2670, 0.2680, 0.2690, 0.2700");
        }
      }
    }
  }
}
