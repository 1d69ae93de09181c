* opril_tap schematic
.subckt opril_tap VDD VSS
.ends opril_tap
