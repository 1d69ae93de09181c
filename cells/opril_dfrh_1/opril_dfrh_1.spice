* opril_dfrh_1 schematic
*
* Master and slave are DICE latches of four nodes, m0 to m3 and s0 to s3,
* with m0 = m2 = s0 = s2 = D and the others inverted. Each node is written by a
* clocked inverter and held by a clocked DICE pair: its pull-up is gated by the
* node before it and its pull-down by the node after it. The like pairs are
* (n0, n2) and (n1, n3).
*
* Each internal clock, reset and data net reaches one node of each like pair
* only: ckb_a, ck_a, rst_a and db_a serve nodes 0 and 1, the _b nets nodes 2
* and 3. The slave is written from two like master nodes along two paths
* (s0 from m1, s2 from m3). Reset pulls n0 and n2 low and n1 and n3 high, and
* cuts the master's write stacks that would pull against it, so that no node
* is fought while RESET_B is low.

.subckt opril_dfrh_1 D CLK RESET_B Q VDD VSS

* clock, reset and data inverters
XCKBAN ckb_a CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBAP ckb_a CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKAN ck_a ckb_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKAP ck_a ckb_a VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKBBN ckb_b CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBBP ckb_b CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XCKBN ck_b ckb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XCKBP ck_b ckb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XRSTAN rst_a RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XRSTAP rst_a RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XRSTBN rst_b RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XRSTBP rst_b RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XDBAN db_a D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDBAP db_a D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XDBBN db_b D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDBBP db_b D VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* master node m0, written from db_a while CLK is low, reset low
XM0NW m0nw db_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM0NWC m0 ckb_a m0nw VSS sg13_lv_nmos w=0.42u l=0.13u
XM0NFC m0 ck_a m0nf VSS sg13_lv_nmos w=0.42u l=0.13u
XM0NF m0nf m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM0NR m0 rst_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM0PW m0pw db_a m0pr VDD sg13_lv_pmos w=0.64u l=0.13u
XM0PWR m0pr rst_a VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM0PWC m0 ck_a m0pw VDD sg13_lv_pmos w=0.64u l=0.13u
XM0PFC m0 ckb_a m0pf VDD sg13_lv_pmos w=0.64u l=0.13u
XM0PF m0pf m3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* master node m1, written from D, reset high
XM1NW m1nw D m1nr VSS sg13_lv_nmos w=0.42u l=0.13u
XM1NWR m1nr RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM1NWC m1 ckb_a m1nw VSS sg13_lv_nmos w=0.42u l=0.13u
XM1NFC m1 ck_a m1nf VSS sg13_lv_nmos w=0.42u l=0.13u
XM1NF m1nf m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM1PW m1pw D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM1PWC m1 ck_a m1pw VDD sg13_lv_pmos w=0.64u l=0.13u
XM1PFC m1 ckb_a m1pf VDD sg13_lv_pmos w=0.64u l=0.13u
XM1PF m1pf m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM1PR m1 RESET_B VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=2

* master node m2, written from db_b, reset low
XM2NW m2nw db_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM2NWC m2 ckb_b m2nw VSS sg13_lv_nmos w=0.42u l=0.13u
XM2NFC m2 ck_b m2nf VSS sg13_lv_nmos w=0.42u l=0.13u
XM2NF m2nf m3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM2NR m2 rst_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM2PW m2pw db_b m2pr VDD sg13_lv_pmos w=0.64u l=0.13u
XM2PWR m2pr rst_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM2PWC m2 ck_b m2pw VDD sg13_lv_pmos w=0.64u l=0.13u
XM2PFC m2 ckb_b m2pf VDD sg13_lv_pmos w=0.64u l=0.13u
XM2PF m2pf m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* master node m3, written from D, reset high
XM3NW m3nw D m3nr VSS sg13_lv_nmos w=0.42u l=0.13u
XM3NWR m3nr RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM3NWC m3 ckb_b m3nw VSS sg13_lv_nmos w=0.42u l=0.13u
XM3NFC m3 ck_b m3nf VSS sg13_lv_nmos w=0.42u l=0.13u
XM3NF m3nf m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XM3PW m3pw D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM3PWC m3 ck_b m3pw VDD sg13_lv_pmos w=0.64u l=0.13u
XM3PFC m3 ckb_b m3pf VDD sg13_lv_pmos w=0.64u l=0.13u
XM3PF m3pf m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XM3PR m3 RESET_B VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=2

* slave node s0, written from m1 while CLK is high, reset low
XS0NW s0nw m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS0NWC s0 ck_a s0nw VSS sg13_lv_nmos w=0.42u l=0.13u
XS0NFC s0 ckb_a s0nf VSS sg13_lv_nmos w=0.42u l=0.13u
XS0NF s0nf s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS0NR s0 rst_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS0PW s0pw m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS0PWC s0 ckb_a s0pw VDD sg13_lv_pmos w=0.64u l=0.13u
XS0PFC s0 ck_a s0pf VDD sg13_lv_pmos w=0.64u l=0.13u
XS0PF s0pf s3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* slave node s1, written from m0, reset high
XS1NW s1nw m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS1NWC s1 ck_a s1nw VSS sg13_lv_nmos w=0.42u l=0.13u
XS1NFC s1 ckb_a s1nf VSS sg13_lv_nmos w=0.42u l=0.13u
XS1NF s1nf s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS1PW s1pw m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS1PWC s1 ckb_a s1pw VDD sg13_lv_pmos w=0.64u l=0.13u
XS1PFC s1 ck_a s1pf VDD sg13_lv_pmos w=0.64u l=0.13u
XS1PF s1pf s0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS1PR s1 RESET_B VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=2

* slave node s2, written from m3, reset low
XS2NW s2nw m3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS2NWC s2 ck_b s2nw VSS sg13_lv_nmos w=0.42u l=0.13u
XS2NFC s2 ckb_b s2nf VSS sg13_lv_nmos w=0.42u l=0.13u
XS2NF s2nf s3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS2NR s2 rst_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS2PW s2pw m3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS2PWC s2 ckb_b s2pw VDD sg13_lv_pmos w=0.64u l=0.13u
XS2PFC s2 ck_b s2pf VDD sg13_lv_pmos w=0.64u l=0.13u
XS2PF s2pf s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* slave node s3, written from m2, reset high
XS3NW s3nw m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS3NWC s3 ck_b s3nw VSS sg13_lv_nmos w=0.42u l=0.13u
XS3NFC s3 ckb_b s3nf VSS sg13_lv_nmos w=0.42u l=0.13u
XS3NF s3nf s0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XS3PW s3pw m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS3PWC s3 ckb_b s3pw VDD sg13_lv_pmos w=0.64u l=0.13u
XS3PFC s3 ck_b s3pf VDD sg13_lv_pmos w=0.64u l=0.13u
XS3PF s3pf s2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XS3PR s3 RESET_B VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=2

* output
XQN Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XQP Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends opril_dfrh_1
