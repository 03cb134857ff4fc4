// ------------------------------------------------------------------
// pulse_pair.v : one pulse generator clocking two hardened latches
// ------------------------------------------------------------------

module pulse_pair (CLK, DIN, Q);
  input  CLK;
  input  DIN;
  output Q;

  wire p;
  wire first;

  PULSEGEN_X1 u_pulse (.CLK(CLK), .P(p));
  HLATN_X1    u_l1    (.D(DIN),   .G(p), .QN(first));
  HLATN_X1    u_l2    (.D(first), .G(p), .QN(Q));
endmodule
