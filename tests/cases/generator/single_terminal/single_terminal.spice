* single_terminal schematic, an inverter whose PMOS source ends on a net of its own
.subckt single_terminal A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends single_terminal
