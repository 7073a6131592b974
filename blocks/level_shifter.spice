.subckt level_shifter vccd vin vss a y

* INPUT INVERTER, VCCD DOMAIN
xmip a_b a vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin a_b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the set current of xmn1

* CROSS-COUPLED PAIR
* xmn1 is gated by VCCD and takes a_b at its source, so neither side can be pulled down while
* VCCD is absent, even with a driven high. The pull-downs see 1.62 V against 4.2 V on the
* pull-ups at ss, -40 C, so the pull-ups are kept weak.
xmn1 q vccd a_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 y a_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1 q y vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 y q vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than xmp1, so VIN powers up with y low
xmc y q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCCD-LOSS PULL-UP
* A diode and a VCCD-gated device in series lift q when VCCD is absent, and xmc then pulls y low.
* Both are at the longest length because they draw current whenever y is high. With VCCD present
* they share VIN minus VCCD, which holds that current near 40 nA at ff, 85 C, VIN 4.2 V and
* VCCD 1.62 V.
xmsd top top vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsp q vccd top vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
