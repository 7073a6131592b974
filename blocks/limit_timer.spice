* On-time limit timer
.subckt limit_timer vin vss gate ib limit

* limit is the ramp below a CMOS threshold, with no latch, so no time step can leave it set. While
* the gate is low the ramp is held at VIN and no current flows. While the gate is high the ramp
* discharges through the resistor on ib, so the limit is R C ln(VIN/Vth), and a threshold that
* sits near a fixed share of VIN keeps VIN out of it.

* GATE INVERSE
xmgp gate_b gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn gate_b gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RAMP
* xmpre refills the ramp within about 4 ns of the gate's fall, so that a pulse right after gets
* its whole limit. The transmission gate passes the ramp at every level: an NMOS alone starts as
* a source follower a threshold below VIN, and a PMOS alone turns off near 1 V. The capacitor
* against the resistor's 3 Mohm gives 2.6 us at tt.
xmpre ramp gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=6.16 ps=12.32
xmsn ramp gate ib vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp ramp gate_b ib vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* THRESHOLD
* About 0.4 VIN at every corner. The long channels hold the current through the crossing, which
* every pulse passes into, to about 0.3 uA at ff_hot.
xmtp crossed ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn crossed ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
xmbp crossed_b crossed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn crossed_b crossed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmop limit crossed_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon limit crossed_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
