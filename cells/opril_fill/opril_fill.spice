* opril_fill schematic
.subckt opril_fill VDD VSS
.ends opril_fill
