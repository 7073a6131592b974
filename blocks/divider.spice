.subckt divider vout vin vccd vss en range trim3 trim2 trim1 trim0 vfb

* upper string, 7.8 Mohm
* Split in four so each piece sees its own substrate bias in the kit's voltage-coefficient term.
xrt1 vout t1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15
xrt4 t3 vfb vss sky130_fd_pr__res_xhigh_po w=0.69 l=618.15

* lower string, 9 V range, 1.2 Mohm at code 8
xrc9 vfb mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=358.197

* extension for the 6 V range, 1.95 Mohm in all at code 8
xrext mid n6_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=200.976

* range select
* The 9 V range shorts the extension and the whole 6 V ladder, which leaves the 9 V ladder at the
* ground end in both ranges. Every closed switch then sits below 0.12 V, where VCCD drives it well.
* Over VCCD 1.62 V to 1.98 V the output moves by at most 0.04% at any code, a sixteenth of a step.
xmrange mid range n9_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ in series at every 9 V code, moves 70 ohm over VCCD
xmrp range_b range vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn range_b range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim ladder, 6 V range
* Each segment is 2^k times 16.03 kohm plus the on-resistance of its closed switch at tt and
* VCCD 1.8 V (395 ohm to 425 ohm, by the node's voltage), so the steps stay binary. Bit 3 is
* shorter by 196 ohm because trim3 also closes xm93a beside xm93b in this range.
* The ladders are res_high_po, whose kit model is linear. A short res_xhigh_po segment reaches
* the zero-resistance voltage of its kit model within a hundred volts, and ngspice found false
* solutions there, at the operating point and in the middle of a transient.
xr63 n6_3 n6_2 vss sky130_fd_pr__res_high_po w=0.69 l=277.705
xr62 n6_2 n6_1 vss sky130_fd_pr__res_high_po w=0.69 l=138.937
xr61 n6_1 n6_0 vss sky130_fd_pr__res_high_po w=0.69 l=69.321
xr60 n6_0 n9_3 vss sky130_fd_pr__res_high_po w=0.69 l=34.515
xm63 n6_3 trim3 n6_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ moves 160 ohm over VCCD, 1% of an LSB
xm62 n6_2 trim2 n6_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm61 n6_1 trim1 n6_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm60 n6_0 trim0 n9_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim ladder, 9 V range
* Bits 0 to 2 short only with range high, through a trim and a range switch in series, and bit 3
* also shorts with range low, which holds this ladder at code 8 in the 6 V range. Each segment is
* 2^k times 9.146 kohm plus the on-resistance of its closed switches (379 ohm to 404 ohm).
xr93 n9_3 n9_2 vss sky130_fd_pr__res_high_po w=0.69 l=158.574
xr92 n9_2 n9_1 vss sky130_fd_pr__res_high_po w=0.69 l=79.14
xr91 n9_1 n9_0 vss sky130_fd_pr__res_high_po w=0.69 l=39.408
xr90 n9_0 foot vss sky130_fd_pr__res_high_po w=0.69 l=19.541
xm93a n9_3 trim3 n9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one W 10 has the resistance of a W 20 pair
xm93b n9_3 range_b n9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm92a n9_2 trim2 s9_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a W 20 pair moves 130 ohm over VCCD, 1.4% of an LSB
xm92b s9_2 range n9_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm91a n9_1 trim1 s9_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm91b s9_1 range n9_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm90a n9_0 trim0 s9_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm90b s9_0 range foot vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable
* Opens the string while en is low, so the divider draws no current in shutdown. Its 200 ohm at
* VIN 3.6 V is part of the lower string and moves by 60 ohm over VIN, 0.005% of VOUT.
xmen foot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamps
* Off transistors hold every res_xhigh_po node within a junction drop of vss and of vin (vout
* for the upper nodes), which also protects the comparator input. Their drain junctions keep
* ngspice's Newton steps on these nodes small: whole-IP transients otherwise jumped to false
* solutions of the kit's voltage-coefficient term at -1260 V and +1.6 kV in the middle of a pulse.
* The lower nodes already have the junctions of their switches to vss. The other ladder nodes join
* only linear res_high_po and switches, so they stay between their neighbours and carry no clamp.
xmcl_t1_lo t1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t2_lo t2 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t3_lo t3 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_vfb_lo vfb vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t1_hi t1 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t2_hi t2 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_t3_hi t3 vout vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_vfb_hi vfb vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_mid_hi mid vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl_n6_3_hi n6_3 vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
