// opril_inv_2 model, written by opril char from opril_typ_1p20V_25C.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module opril_inv_2 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;

  assign Y = ~A;

  specify
    (A => Y) = (0.1906, 0.1809);
  endspecify
endmodule
`endcelldefine
