// ------------------------------------------------------------------
// chain_bench.v : two HLATN_X1 stages on one G pulse
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module chain_bench;
  reg  D = 1'b0, G = 1'b0;
  wire first, second;
  reg  bits [0:5];
  integer step;

  HLATN_X1 stage1 (.QN(first), .D(D), .G(G));
  HLATN_X1 stage2 (.QN(second), .D(first), .G(G));

  // one pulse of `WIDTH ns every 10 ns, D set 2 ns ahead
  initial begin
    bits[0] = 1'b0; bits[1] = 1'b1; bits[2] = 1'b0;
    bits[3] = 1'b1; bits[4] = 1'b1; bits[5] = 1'b0;
    for (step = 0; step < 6; step = step + 1) begin
      D = bits[step];
      #2 G = 1'b1;
      #(`WIDTH) G = 1'b0;
      #(8 - `WIDTH) $display("@ %b %b %b", D, first, second);
    end
    $finish;
  end
endmodule
