.subckt bias vin vss ibias en ib_cmp ib_sns ib_off bias_ok

* input diode and mirrors
* W/L of 0.2 keeps the mirrors in strong inversion at 1 uA, and 45 um2 keeps the current error
* near 1% one sigma. ib_sns is 6.25 uA, four units of the sense amplifier, whose reference diode
* is four units so that its leg bias settles within a few microseconds of enable. The model's
* effective width is about 0.35 um short of the drawn width, so four W 4.5 against W 3 give that
* ratio.
xmd ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcmp ib_cmp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmoff ib_off ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsns ib_sns ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=15 m=4 mult=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* enable
xmenp en_b en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkill ibias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ibias detector
* A quarter of ibias is drawn from pgate. rdet takes the first Vsg/rdet of it, and only the rest
* flows in xmpd, so the threshold follows one PMOS Vsg over a resistor and not VIN. Twice the
* xmpd current is held against an eighth of ibias at sense.
xmdet pgate ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdet vin pgate vss sky130_fd_pr__res_xhigh_po w=0.35 l=2400
xmpd pgate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo sense pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref sense ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Off-state leakage of xmleak holds sense low when ibias is missing altogether and both
* currents above are gone.
xmleak sense vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr sense en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias_ok, sense and en
xmnap ok_b sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbp ok_b en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnan ok_b sense nand_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbn nand_s en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmokp bias_ok ok_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokn bias_ok ok_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
