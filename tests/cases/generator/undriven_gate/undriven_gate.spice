* undriven_gate schematic, an inverter whose PMOS gate is on a net that nothing drives
.subckt undriven_gate A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y hang VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends undriven_gate
