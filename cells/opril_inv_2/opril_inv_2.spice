* opril_inv_2 schematic
.subckt opril_inv_2 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends opril_inv_2
