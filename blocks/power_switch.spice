.subckt power_switch lx sns gate vss vin

* power fingers
* Two halves of 50 fingers at 20 um: the model's bin stops at 1010 um a device. L 0.65 rather than
* 0.5 cuts the off switch's leakage from LX at 85 C with the fast process from 113 nA to about
* 50 nA, within the shutdown budget, for 0.25 ohm more Ron (1.29 ohm at tt).
XMpwra lx gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.65 nf=50 ad=290 as=290 pd=60 ps=60
XMpwrb lx gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.65 nf=50 ad=290 as=290 pd=60 ps=60

* sense finger at the centroid, 1:1000
* W 2 falls in the model's [1.5, 3) um bin and the power fingers in [20, 100) um, so the
* testbench prints the ratio of the two bins' current densities at every corner.
XMsense sns gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.65 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy gates, three each side of the sense finger
* The five between lx and vss add 10 um of off device to the switch's 2000 um.
XMdumd sns vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.65 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdum lx vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.65 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9

* vin only biases the n-well guard ring
.ends power_switch
