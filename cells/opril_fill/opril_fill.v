// opril_fill model, written by opril char from opril_typ_1p20V_25C.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module opril_fill (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
