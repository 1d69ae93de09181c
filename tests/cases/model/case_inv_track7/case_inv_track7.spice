* case_inv_track7 schematic, opril_inv_2 with its input pin on track 7
.subckt case_inv_track7 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends case_inv_track7
