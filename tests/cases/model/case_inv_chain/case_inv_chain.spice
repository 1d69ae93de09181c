* case_inv_chain schematic, three inverters in a chain
.subckt case_inv_chain A X VDD VSS
XMN0 y1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 y1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 y2 y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 y2 y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 X y2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 X y2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_inv_chain
