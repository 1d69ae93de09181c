* with_order schematic, two inverters whose recipe still gives the order of its stages
.subckt with_order A X VDD VSS
XMN0 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends with_order
