// ------------------------------------------------------------------
// first_release_tb.v : routed latch chain, one bit a pulse
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module first_release_tb;
  localparam PERIOD = 10.0;
  localparam PULSES = 16;

  reg  CLK = 1'b0, A1 = 1'b0, A2 = 1'b0, B = 1'b0, E = 1'b1;
  wire Q;
  reg  [PULSES-1:0] bits;
  integer pulse;

  first_release u_block (.CLK(CLK), .A1(A1), .A2(A2), .B(B), .E(E), .Q(Q));

  // ---- delays of the routed block ------------------------------

`ifdef SDF
  initial $sdf_annotate(`SDF, u_block);
`else
  initial begin
    $display("error: no SDF file, compile with -DSDF=\"file\"");
    $finish(0);
  end
`endif

  // ---- clock ---------------------------------------------------

  always #(PERIOD / 2) CLK = ~CLK;

  // ---- data and stages -----------------------------------------

  // With A1 and A2 low the AOI gives !B, and with E equal to it the C-element
  // passes it, so d0 follows B. CLK first rises half a period in, and the data
  // changes at its falls, far from both edges of P.
  initial begin
    bits = 16'b0101_1100_0111_0100;
    for (pulse = 1; pulse <= PULSES; pulse = pulse + 1) begin
      B = bits[PULSES - pulse];
      E = ~bits[PULSES - pulse];
      @(posedge CLK);
      #(PERIOD / 2 - 1.0);
      $display("pulse %0d d0 %b qn %b %b %b %b", pulse, u_block.d0,
               u_block.u_l1.QN, u_block.u_l2.QN, u_block.u_l3.QN, u_block.u_l4.QN);
      #1.0;
    end
    $display("expect qn of stage k after pulse n = not qn of stage k-1 after pulse n-1, stage 1 = not d0");
    $finish(0);
  end
endmodule
