/* verilog case: C2_X1, a C-element described by a statetable, when-split timing */
library (tiguard_typ_1p20V_25C) {
  cell (C2_X1) {
    area : 26.6112;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
              L H : - : N, \
              H L : - : N, \
              H H : - : H";
    }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_7x7) {
          values ("0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
"0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
"0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
"0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
"0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660", \
"0.3700, 0.3710, 0.3720, 0.3730, 0.3740, 0.3750, 0.3760", \
"0.3800, 0.3810, 0.3820, 0.3830, 0.3840, 0.3850, 0.3860");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_7x7) {
          values ("0.3080, 0.3090, 0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
"0.3180, 0.3190, 0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
"0.3280, 0.3290, 0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
"0.3380, 0.3390, 0.3400, 0.3410, 0.3420, 0.3430, 0.3440", \
"0.3480, 0.3490, 0.3500, 0.3510, 0.3520, 0.3530, 0.3540", \
"0.3580, 0.3590, 0.3600, 0.3610, 0.3620, 0.3630, 0.3640", \
"0.3680, 0.3690, 0.3700, 0.3710, 0.3720, 0.3730, 0.3740");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_7x7) {
          values ("0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
"0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
"0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
"0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660", \
"0.3700, 0.3710, 0.3720, 0.3730, 0.3740, 0.3750, 0.3760", \
"0.3800, 0.3810, 0.3820, 0.3830, 0.3840, 0.3850, 0.3860", \
"0.3900, 0.3910, 0.3920, 0.3930, 0.3940, 0.3950, 0.3960");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_7x7) {
          values ("0.3230, 0.3240, 0.3250, 0.3260, 0.3270, 0.3280, 0.3290", \
"0.3330, 0.3340, 0.3350, 0.3360, 0.3370, 0.3380, 0.3390", \
"0.3430, 0.3440, 0.3450, 0.3460, 0.3470, 0.3480, 0.3490", \
"0.3530, 0.3540, 0.3550, 0.3560, 0.3570, 0.3580, 0.3590", \
"0.3630, 0.3640, 0.3650, 0.3660, 0.3670, 0.3680, 0.3690", \
"0.3730, 0.3740, 0.3750, 0.3760, 0.3770, 0.3780, 0.3790", \
"0.3830, 0.3840, 0.3850, 0.3860, 0.3870, 0.3880, 0.3890");
        }
      }
    }
  }
}
