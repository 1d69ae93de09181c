* opril_dfrh_1 schematic
*
* Master m0 to m3 and slave s0 to s3 are DICE latches. Nodes 0 and 2 hold D
* and nodes 1 and 3 its inverse, so the like pairs are (n0, n2) and (n1, n3).
* Each node is held by a PMOS from VDD gated by the node before it and an NMOS
* to VSS gated by the node after it.
*
* ckb_a, ck_a and rst_a serve nodes 0 and 1 of both latches, and ckb_b, ck_b
* and rst_b nodes 2 and 3, so that each internal clock and reset net reaches
* one node of each like pair only. D is a pin and drives the gates of both
* master writes (into m1 and m3). The slave is written into s1 from m0 and
* into s3 from m2, so master nodes drive gates only. Reset pulls nodes 0 and 2
* low, the DICE pairs then set nodes 1 and 3 high, and RESET_B cuts the
* master's write pull-downs so that reset never fights a write.
*
* The writes are ratioed against the 0.30 um hold devices of nodes 1 and 3.
* The write PMOS are 1.60 um because two of them in series must overcome one
* hold NMOS at both corners. m0 and m2 are never written, so their pairs are
* wider to drive the slave's write gates, and their reset NMOS is sized
* against that wider PMOS.

.subckt opril_dfrh_1 D CLK RESET_B Q VDD VSS

* clock inverters
XCKBAN ckb_a CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBAP ckb_a CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKAN ck_a ckb_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKAP ck_a ckb_a VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKBBN ckb_b CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBBP ckb_b CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKBN ck_b ckb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBP ck_b ckb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* reset inverters
XRSTAN rst_a RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XRSTAP rst_a RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XRSTBN rst_b RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XRSTBP rst_b RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* master node m0, reset low
XM0P m0 m3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM0N m0 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM0R m0 rst_a VSS VSS sg13_lv_nmos w=0.64u l=0.13u

* master node m1, written from D while CLK is low
XM1P m1 m0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM1N m1 m2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM1WP m1p D VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XM1WPC m1 ck_a m1p VDD sg13_lv_pmos w=1.60u l=0.13u
XM1WNC m1 ckb_a m1n VSS sg13_lv_nmos w=0.74u l=0.13u
XM1WN m1n D m1r VSS sg13_lv_nmos w=0.74u l=0.13u
XM1WR m1r RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* master node m2, reset low
XM2P m2 m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM2N m2 m3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM2R m2 rst_b VSS VSS sg13_lv_nmos w=0.64u l=0.13u

* master node m3, written from D while CLK is low
XM3P m3 m2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM3N m3 m0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM3WP m3p D VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XM3WPC m3 ck_b m3p VDD sg13_lv_pmos w=1.60u l=0.13u
XM3WNC m3 ckb_b m3n VSS sg13_lv_nmos w=0.74u l=0.13u
XM3WN m3n D m3r VSS sg13_lv_nmos w=0.74u l=0.13u
XM3WR m3r RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* slave node s0, reset low
XS0P s0 s3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XS0N s0 s1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS0R s0 rst_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u

* slave node s1, written from m0 while CLK is high
XS1P s1 s0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XS1N s1 s2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS1WP s1p m0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XS1WPC s1 ckb_a s1p VDD sg13_lv_pmos w=1.60u l=0.13u
XS1WNC s1 ck_a s1n VSS sg13_lv_nmos w=0.52u l=0.13u
XS1WN s1n m0 VSS VSS sg13_lv_nmos w=0.52u l=0.13u

* slave node s2, reset low
XS2P s2 s1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XS2N s2 s3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS2R s2 rst_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u

* slave node s3, written from m2 while CLK is high
XS3P s3 s2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XS3N s3 s0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS3WP s3p m2 VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XS3WPC s3 ckb_b s3p VDD sg13_lv_pmos w=1.60u l=0.13u
XS3WNC s3 ck_b s3n VSS sg13_lv_nmos w=0.52u l=0.13u
XS3WN s3n m2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u

* output
XQN Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XQP Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends opril_dfrh_1
