* case_mux2 schematic, a 2:1 multiplexer with the circuit and device sizes of the kit's sg13g2_mux2_1:
* an inverter of S, two clocked inverters of A0 and A1 onto m, and an output inverter
.subckt case_mux2 A0 A1 S X VDD VSS
XMN0 Sb S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP0 Sb S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN1 m A0 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 m A1 n3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 n4 S VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP2 m A0 n4 VDD sg13_lv_pmos w=1.0u l=0.13u
XMP3 n5 Sb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP4 m A1 n5 VDD sg13_lv_pmos w=1.0u l=0.13u
XMN5 X m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_mux2
