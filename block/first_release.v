// ------------------------------------------------------------------
// first_release.v : first-release block of the central cells
// ------------------------------------------------------------------

module first_release (CLK, A1, A2, B, E, Q);
  input  CLK, A1, A2, B, E;
  output Q;

  wire p, n_aoi, n_c, d0, q1, q2, q3;

  // ---- data path into the chain --------------------------------

  AOI21_X1    u_aoi   (.Y(n_aoi), .A1(A1), .A2(A2), .B(B));
  C2_X1       u_celem (.Y(n_c), .A(n_aoi), .B(E));
  INV_X1      u_inv   (.Y(d0), .A(n_c));

  // ---- pulse and latch chain -----------------------------------

  PULSEGEN_X1 u_pulse (.P(p), .CLK(CLK));
  HLATN_X1    u_l1    (.QN(q1), .D(d0), .G(p));
  HLATN_X1    u_l2    (.QN(q2), .D(q1), .G(p));
  HLATN_X1    u_l3    (.QN(q3), .D(q2), .G(p));
  HLATN_X1    u_l4    (.QN(Q),  .D(q3), .G(p));
endmodule
