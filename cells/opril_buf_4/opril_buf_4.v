// opril_buf_4 model, written by opril char from opril_typ_1p20V_25C.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module opril_buf_4 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  assign X = A;

  specify
    (A => X) = (0.2406, 0.2444);
  endspecify
endmodule
`endcelldefine
