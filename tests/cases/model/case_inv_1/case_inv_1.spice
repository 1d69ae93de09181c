* case_inv_1 schematic, an inverter of one finger with the kit's device sizes
.subckt case_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_inv_1
