* case_nor2 schematic, a NOR2 with the kit's device sizes
.subckt case_nor2 A B Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_nor2
