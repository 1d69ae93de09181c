* undriven_buffer schematic, opril_buf_4 with its output stage gated by a net that nothing drives
.subckt undriven_buffer A X VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 X hang VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMP1 X hang VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends undriven_buffer
