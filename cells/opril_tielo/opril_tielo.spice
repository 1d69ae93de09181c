* opril_tielo schematic
.subckt opril_tielo L_LO VDD VSS
XMP0 hold hold VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 L_LO hold VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends opril_tielo
