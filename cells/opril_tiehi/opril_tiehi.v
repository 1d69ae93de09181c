// opril_tiehi model, written by opril char from opril_typ_1p20V_25C.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module opril_tiehi (L_HI, VDD, VSS);
  output L_HI;
  inout VDD;
  inout VSS;

  assign L_HI = 1'b1;
endmodule
`endcelldefine
