* case_aoi21 schematic, an AND-OR-invert with the kit's device sizes
.subckt case_aoi21 A1 A2 B1 Y VDD VSS
XMN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 n2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 n2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B1 n2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_aoi21
