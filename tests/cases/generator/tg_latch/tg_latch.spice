* tg_latch schematic, the input half of a transmission-gate latch: D reaches the pass gate's diffusion only
.subckt tg_latch D EN Q VDD VSS
XEN enb EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XEP enb EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XTN n EN D VSS sg13_lv_nmos w=0.42u l=0.13u
XTP n enb D VDD sg13_lv_pmos w=0.64u l=0.13u
XIN Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XIP Q n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tg_latch
