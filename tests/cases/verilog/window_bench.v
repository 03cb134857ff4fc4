// ------------------------------------------------------------------
// window_bench.v : one D edge near the fall of G
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module window_bench;
  reg  D = `START, G = 1'b0;
  wire QN;

  HLATN_X1 under_test (.QN(QN), .D(D), .G(G));

  // G high from 1 ns to 2 ns
  initial begin
    #1 G = 1'b1;
    #1 G = 1'b0;
  end

  initial begin
    #(`EDGE) D = ~D;
    #(4 - `EDGE) $display("@ %b %b", D, QN);
    $finish;
  end
endmodule
