// opril_tap model
`timescale 1ns / 1ps
`celldefine
module opril_tap (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
