// opril_tielo model, written by opril char from opril_typ_1p20V_25C.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module opril_tielo (L_LO, VDD, VSS);
  output L_LO;
  inout VDD;
  inout VSS;

  assign L_LO = 1'b0;
endmodule
`endcelldefine
