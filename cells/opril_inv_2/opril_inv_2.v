// opril_inv_2 functional model
`timescale 1ns / 1ps
`celldefine
module opril_inv_2 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;

  not (Y, A);
endmodule
`endcelldefine
