* opril_tiehi schematic
.subckt opril_tiehi L_HI VDD VSS
XMN0 hold hold VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP0 L_HI hold VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends opril_tiehi
