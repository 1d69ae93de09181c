* case_buffered_nand2 schematic, a NAND2 between two inverters, so that its
* pull-up must put VDD at both ends to share diffusion on either side
.subckt case_buffered_nand2 C B X VDD VSS
XMN2 A C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 A C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 X Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 X Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_buffered_nand2
