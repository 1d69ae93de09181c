* no_unit schematic, an inverter with a width written without its unit
.subckt no_unit A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=2.24 l=0.13u
.ends no_unit
