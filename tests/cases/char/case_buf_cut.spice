* case_buf, extracted by signoff extract
* A case of opril char: the first lines of an extracted netlist of case_buf, cut before its last devices and .ends
.subckt case_buf A X VDD VSS
XMN0 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 X y VSS VSS sg13_lv_nmos w=0.7
