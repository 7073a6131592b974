.subckt sense_amp vin vss lx sns gate en ib trim3 trim2 trim1 trim0 trip armed

* LOGIC SUPPORT
XMpe en_b en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMne en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpg gate_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMng gate_b gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit switch drive, low while gate and the bit are high
XMpb3 sw3_b trim3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc3 sw3_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb3 sw3_b trim3 nb3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc3 nb3 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb2 sw2_b trim2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc2 sw2_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb2 sw2_b trim2 nb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc2 nb2 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb1 sw1_b trim1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc1 sw1_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb1 sw1_b trim1 nb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc1 nb1 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb0 sw0_b trim0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc0 sw0_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb0 sw0_b trim0 nb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc0 nb0 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STANDING BIAS
* ib sinks four units (6.25 uA) from a diode of four units, so vbp settles about 3 us after enable
* and the first pulse trips on settled legs (one unit took 8 us, longer than the first off-time);
* vbp stays set while en is high so the legs start at full current.
* Every leg device is a copy of this unit, so the ratio holds with the narrow-width shift. The kit
* draws mismatch once an instance over the root of W L mult, so each array carries mult beside m.
* The long unit (overdrive about 0.55 V) keeps the diode's share of the trip error near 1%.
XMpd vbp vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMpib vbp en ib vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpoff vbp en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp decoupling against the leg switching kick
XCbp vin vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMpn vbn_d vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnd vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnden vbn_d en vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnoff vbn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE LEG A, into the LX side
* base 24 units, bits 1, 2, 4, 8 (code 8 gives 32 units, 50 uA)
XMa_base sa_base vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=24 mult=24 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMa_b0 sa0 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMa_b1 sa1 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMa_b2 sa2 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMa_b3 sa3 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMas_base ncg gate_b sa_base vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMas0 ncg sw0_b sa0 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMas1 ncg sw1_b sa1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMas2 ncg sw2_b sa2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMas3 ncg sw3_b sa3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* end and filler dummies of the leg array, on the rows' vbp gate bars
XMleg_dummy vin vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=17 mult=17 ad=0.725 as=0.725 pd=5.58 ps=5.58

* TRIP LEG B, into the sense finger
* one unit more than leg A, taken up by the detector threshold
XMb_base sb_base vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=25 mult=25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb_b0 sb0 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb_b1 sb1 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb_b2 sb2 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb_b3 sb3 vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMbs_base nout gate_b sb_base vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbs0 nout sw0_b sb0 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs1 nout sw1_b sb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs2 nout sw2_b sb2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbs3 nout sw3_b sb3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHARGE DUMMIES
* A leg device gives up about a third of its channel charge to vbp as it enters saturation, which
* dipped vbp by 90 mV at turn-on, and the 1.56 uA unit took microseconds to restore it. Each leg
* group has PMOS capacitors on vbp, 0.28 of a unit for each unit, that invert as the group turns
* on and take the charge back.
XMpq gate_d gate_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnq gate_d gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpi0 sw0 sw0_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMni0 sw0 sw0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpi1 sw1 sw1_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMni1 sw1 sw1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpi2 sw2 sw2_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMni2 sw2 sw2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpi3 sw3 sw3_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMni3 sw3 sw3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_base gate_d vbp gate_d vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=7.5 m=55 mult=55 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMq0 sw0 vbp sw0 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=7.5 m=2 mult=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMq1 sw1 vbp sw1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=7.5 m=4 mult=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMq2 sw2 vbp sw2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=7.5 m=8 mult=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMq3 sw3 vbp sw3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=7.5 m=16 mult=16 ad=0.203 as=0.203 pd=1.98 ps=1.98

* COMMON-GATE PAIR
* 216 um2 a device keeps the pair offset near 0.8 mV against 50 mV of switch drop (about 1% of trip).
XMc1 ncg ncg na vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMc2 nout ncg nb vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58

* isolation pair, LX reaches 10 V while gate is low
XMi1 lx gate na vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMi2 sns gate nb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* CURRENT DETECTOR
* The diode takes the leg surplus at a low impedance, so nout has no slow high-impedance swing.
* trip comes when the surplus falls under 1.5 units (6 units against a 1:4 copy). Leg B's extra unit
* puts that half a unit short of the balance of the common-gate pair, so the peak, with the sense
* delay, comes near 50 mA at code 8. Larger detector devices load nout and slow the trip.
XMd nout nout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm g1 nout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1p g1p vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=7.5 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMg1s g1 gate_b g1p vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1r g1 gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-threshold inverter, then the hysteretic inverter
* The strong NMOS puts the first threshold near 0.9 V, so g1 needs only a short swing.
XMx1p x1 g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMx1n x1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 h1 x1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 hs x1 h1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3 hs x1 h3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh4 h3 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh5 vss hs h1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh6 vin hs h3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEADING-EDGE BLANKING
* blk is held high while gate is low and falls on a starved current after gate rises
XMk1 blk gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2 blk gate k2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3 k2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCblk blk vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMk4 armed blk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk5 armed blk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT, trip = hs and armed
XMo3 trip_b hs vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 trip_b armed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo5 trip_b hs o5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo6 o5 armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo7 trip trip_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo8 trip trip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp

