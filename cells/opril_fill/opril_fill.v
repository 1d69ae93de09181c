// opril_fill model
`timescale 1ns / 1ps
`celldefine
module opril_fill (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
