* case_nand4 schematic, a four-input NAND whose routing needs a site more than its least width
.subckt case_nand4 A B C D Y VDD VSS
XMN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_nand4
