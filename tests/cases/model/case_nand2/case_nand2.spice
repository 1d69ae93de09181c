* case_nand2 schematic, a stage whose pull-up has two orders with different end nets
.subckt case_nand2 A B Y VDD VSS
XMN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_nand2
