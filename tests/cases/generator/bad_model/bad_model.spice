* bad_model schematic, with a device model that the kit does not have
.subckt bad_model A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nfet w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends bad_model
