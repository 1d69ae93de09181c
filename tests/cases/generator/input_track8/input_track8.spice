* input_track8 schematic, opril_inv_2 with its input pin on track 8, where no pad clears its 1.12 um PMOS fingers
.subckt input_track8 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends input_track8
