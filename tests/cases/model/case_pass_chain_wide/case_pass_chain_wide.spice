* case_pass_chain_wide schematic, two pass gates in series between X and Z, whose gates are on X and Z, drawn a site wider
.subckt case_pass_chain_wide X Y Z VDD VSS
XMN0 X Z Y VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y X Z VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 X Z Y VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y X Z VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_pass_chain_wide
