.subckt gate_driver vin vss in gate

* taper of 4 into about 6 pF of switch gate
XMp1 n1 in vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMn1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 n2 n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMn2 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3 n3 n2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=12 ps=12
XMn3 n3 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=8 ps=8
XMp4 gate n3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=20 ps=20
XMn4 gate n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=18.6 as=18.6 pd=12 ps=12
.ends gate_driver
