// opril_dfrh_1 functional model

`timescale 1ns / 1ps
`celldefine
module opril_dfrh_1 (D, CLK, RESET_B, Q, VDD, VSS);
  input D;
  input CLK;
  input RESET_B;
  output Q;
  inout VDD;
  inout VSS;

  // one state bit stands for the four nodes of each DICE latch
  reg IQ;

  // clear while RESET_B is low, capture D on the rising edge
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;

  // timing waits for the sequential characterisation
endmodule
`endcelldefine
