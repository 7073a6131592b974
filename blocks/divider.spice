.subckt divider vout vin vss range trim3 trim2 trim1 trim0 vfb

* upper string, 7.8 Mohm
* Split in four so each piece sees its own substrate bias in the kit's voltage-coefficient term.
xrt1 vout t1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt4 t3 vfb vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15

* lower string, 9 V range, 1.2 Mohm at code 8
xrc9 vfb n9_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=358.62

* trim ladder, 9 V range
* Lengths include the fixed head resistance, so the segments stay binary. Bits 0 to 2 short
* only with range high, and bit 3 also shorts with range low, which holds this ladder at code 8.
* The ladders are res_high_po, whose kit model is linear. A short res_xhigh_po segment reaches
* the zero-resistance voltage of its kit model within a hundred volts, and ngspice found false
* solutions there, at the operating point and in the middle of a transient.
xr93 n9_3 n9_2 vss sky130_fd_pr__res_high_po w=0.69 l=157.713
xr92 n9_2 n9_1 vss sky130_fd_pr__res_high_po w=0.69 l=78.299
xr91 n9_1 n9_0 vss sky130_fd_pr__res_high_po w=0.69 l=38.591
xr90 n9_0 mid vss sky130_fd_pr__res_high_po w=0.69 l=18.737
xm93a n9_3 trim3 n9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm93b n9_3 range_b n9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm92a n9_2 trim2 s9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm92b s9_2 range n9_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm91a n9_1 trim1 s9_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm91b s9_1 range n9_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm90a n9_0 trim0 s9_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm90b s9_0 range mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* extension for the 6 V range, 1.95 Mohm in all at code 8
xrext mid n6_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=201.39

* trim ladder, 6 V range
xr63 n6_3 n6_2 vss sky130_fd_pr__res_high_po w=0.69 l=277.225
xr62 n6_2 n6_1 vss sky130_fd_pr__res_high_po w=0.69 l=138.054
xr61 n6_1 n6_0 vss sky130_fd_pr__res_high_po w=0.69 l=68.469
xr60 n6_0 vss vss sky130_fd_pr__res_high_po w=0.69 l=33.676
xm63 n6_3 trim3 n6_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm62 n6_2 trim2 n6_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm61 n6_1 trim1 n6_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm60 n6_0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* range select
* The 9 V range shorts the extension and the whole 6 V ladder at the ground end.
xmrange mid range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrp range_b range vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn range_b range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamps
* Off transistors hold every node of the string within a junction drop of vss and of vin (vout
* for the upper nodes), which also protects the comparator input. Their drain junctions keep
* ngspice's Newton steps on these nodes small: whole-IP transients otherwise jumped to false
* solutions of the kit's voltage-coefficient term at -1260 V and +1.6 kV in the middle of a pulse.
xmcl_t1_lo t1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t2_lo t2 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t3_lo t3 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_vfb_lo vfb vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t1_hi t1 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t2_hi t2 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t3_hi t3 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_vfb_hi vfb vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n9_3_hi n9_3 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n9_2_hi n9_2 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n9_1_hi n9_1 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n9_0_hi n9_0 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_s9_2_hi s9_2 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_s9_1_hi s9_1 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_s9_0_hi s9_0 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_mid_hi mid vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n6_3_hi n6_3 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n6_2_hi n6_2 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n6_1_hi n6_1 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n6_0_hi n6_0 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
