// ------------------------------------------------------------------
// delay_bench.v : HLATN_X1 output edges from D and from G
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module delay_bench;
  reg  D = 1'b0, G = 1'b0;
  wire QN;

  HLATN_X1 under_test (.QN(QN), .D(D), .G(G));

  always @(QN) $display("@ %.4f %b", $realtime, QN);

  // D edges while G is high, then while G is low
  initial begin
    #1  G = 1'b1;
    #2  D = 1'b1;
    #3  D = 1'b0;
    #3  G = 1'b0;
    #1  D = 1'b1;
    #2  G = 1'b1;
    #2  G = 1'b0;
    #1  D = 1'b0;
    #2  G = 1'b1;
    #2  $finish;
  end
endmodule
