.subckt control vin vss en demand trip ready limit zero on run_off

* The control holds no state of its own. A reset (trip, limit or a low en) empties the off-time
* ramp and the detector's mark through run_off, so ready and zero fall within a few ns and stay
* low until the off-time ends or the detector sees LX fall. The state lives on the timer ramps, on
* mark and on held, so no simulator time step can leave the control in a state that its inputs
* don't hold.

* enable inverse
XMp1 en_b en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run_off, low while trip, limit or en_b
XMp2a r1 trip vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2b r2 limit r1 vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2c run_off en_b r2 vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn2a run_off trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2b run_off limit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2c run_off en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* on, (ready or zero) and run_off and (demand or held)
* held keeps a pulse that has started, because the comparator can answer the previous pulse in the
* middle of this one. After a reset ready and zero are already low, so held does not restart the
* pulse.
* zero enters through a wide pull-up in series on the VIN side and a pull-down beside ready's, so
* with zero low the ready paths keep their strength and no gate is added in the fixed mode.
XMp3z p3z zero vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3a on_b ready p3z vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3b on_b run_off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3c p3 demand vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3d on_b held p3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn3a on_b ready s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3z on_b zero s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3b s1 run_off s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3c s2 demand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3d s2 held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp4 on on_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4 on on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held, set by on and demand, kept by on alone, emptied while ready and zero are low
* Each path is sized so that no time step can close the loop of on and held while demand is low.
* The keeper needs over 1 us to empty the 2 pF at every corner, and a step that long with the
* switch on would pass the trip current. The set path needs demand, and empties it within a few
* ns, because at ss_cold demand can fall 25 ns into a burst pulse. A fast keeper (W 0.42 L 4 on
* 0.3 pF) let an 81 ns step at ff_hot start a pulse with demand low. The pull-up on ready is weak,
* because ready's rise also starts each burst pulse and the set path then works against it. With
* a W 2 pull-up a converter run at tt stopped at such an edge with a time step too small.
XMp5z p5z zero vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp5 held_b ready p5z vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp5a held_b on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn5a held_b on s5 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn5b s5 demand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn5c held_b on k5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn5d k5 on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCh held_b vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMp6 held held_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn6 held held_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends control
