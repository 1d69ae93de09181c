* case_tg_latch_guide schematic, a latch that is transparent while GATE is high:
* an input inverter, a transmission gate into the storage node m, a keeper
* of two inverters and a second transmission gate, and an output inverter
.subckt case_tg_latch_guide D GATE Q VDD VSS
XMN0 db D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 db D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 db GATE m VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 db gb m VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 gb GATE VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 mb m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 mb m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 fb mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP4 fb mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN5 fb gb m VSS sg13_lv_nmos w=0.42u l=0.13u
XMP5 fb GATE m VDD sg13_lv_pmos w=0.42u l=0.13u
XMN6 Q m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Q m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_tg_latch_guide
