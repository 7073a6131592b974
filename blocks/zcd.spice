* Zero-current detector
.subckt zcd vin vss lx mode en run done zero

* zero rises when LX falls below about VIN - 1.3 V after the switch has turned off, and falls at
* the next reset (run low) or once the off-time monoflop is done, where ready takes over. The
* detector is armed only from the end of the blanking until done, and with mode, en or run low
* mark is held empty, so the block draws no current in the fixed off-time mode. There is no latch
* and no loop. mark is a capacitor filled while LX is low inside the armed window and emptied
* while the block is reset or done.
* zero starts the next pulse at once, not at the first LX valley. The ring is only about 60 ns a
* half period and the inductor current turns positive just after the valley, so a valley search
* would need a second comparator with a few ns of margin, for a saving of C VIN^2 / 2 (about
* 0.1 nJ against 60 nJ a pulse).

* LIVE, mode and en and run
xmlp1 live_b mode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp2 live_b en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp3 live_b run vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln1 live_b mode l1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln2 l1 en l2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln3 l2 run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ACT, live and not done
* act does not wait for zero, so the detector stays armed through a pulse that zero starts. A
* first cut that also took zero closed a loop through mark, and with a 45 ns step in a burst at tt
* ngspice settled mark at its other state and ended a pulse at 33 mA.
xmap1 a1 live_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmap2 act done a1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xman1 act live_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman2 act done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabp act_b act vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabn act_b act vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BLANKING
* The turn-off edge is blanked by an RC from act, which draws no current once charged. LX is up
* within a few ns of the reset's end, and the shortest demagnetisation is over 250 ns, so a wide
* spread of the kit's resistor and capacitor is harmless. xmrc empties the capacitor within a ns
* once act falls.
xrblk act rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=56
xcblk rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmrc rc act_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp armed_b rc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn armed_b rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmarp armed armed_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarn armed armed_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LX SENSE
* xmiso has its drain on LX and VIN on its gate while armed. It stays off while LX is above VIN
* less its threshold, and lxs sits at VIN with no current. Once LX falls below that, xmiso
* conducts from lxs into LX against the weak pull-up, and lxs follows LX down. The body effect at
* a source near VIN - 1.3 V sets the threshold. Its gate is grounded outside the armed window, so
* in the fixed mode LX sees only the drain of this small device.
xmiso lx armed lxs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup lxs vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10 uA, only while LX is low and armed
* high threshold, about VIN - 1 V, so lxs needs only its first volt of fall
xmsp below lxs vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn below lxs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SET, below and armed
xmsep1 set_b below vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsep2 set_b armed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsen1 set_b below s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsen2 s1 armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MARK
* act_b drives both paths, so the pull-up and the pull-down of mark never conduct together. mark
* floats only inside the monoflop's 2.4 us at most, low until LX falls and high once LX has rung
* back up, and the capacitor holds it there.
xmsa m1 act_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb mark set_b m1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst mark act_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmark mark vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* OUTPUT
xmmp mark_b mark vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmn mark_b mark vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmop zero mark_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon zero mark_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zcd
