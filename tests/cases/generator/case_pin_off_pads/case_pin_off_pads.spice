* case_pin_off_pads schematic, a buffer with a pass transistor whose gate G
* has only an NMOS device, while the recipe puts the pin G on track 6
.subckt case_pin_off_pads A G X VDD VSS
XMN0 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 y G z VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 X z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 X z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_pin_off_pads
