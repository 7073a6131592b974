* comparator on the divider: slow VOUT ramp through the threshold, 9 V range, code 8

* SUPPLY AND BIAS SINK
vvss vss 0 0
vvdd vdd vss {vdd}
vsup vin_dut vdd 0
iref vdd nbias 1u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink ib nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwib ib vss 50f

* VOUT
* 80 mV each way at 0.21 V/ms, the droop of 470 nF at 100 uA, so VFB moves about 0.03 mV/us.
vvout voutsrc vss pwl(0 8.96 20u 8.96 400u 9.04 420u 9.04 800u 8.96 820u 8.96)
rvout voutsrc vout 100

* VREF
vref refsrc vss 1.2
rref refsrc inp 10k
cref inp vss 100p

* ENABLE, RANGE AND CODE 8
* en is the VIN-domain enable, and the range and trim pins swing to VCCD.
ven ensrc vss pwl(0 0 1u 0 1.005u {vdd})
ren ensrc en 1k
vvccd vccd vss {vccd}
rrange vccd range 1k
rtrim3 vccd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
cwen en vss 20f
cwrange range vss 20f
cwtrim3 trim3 vss 20f
cwtrim2 trim2 vss 20f
cwtrim1 trim1 vss 20f
cwtrim0 trim0 vss 20f

* DEVICES UNDER TEST
xdiv vout vdd vccd vss en range trim3 trim2 trim1 trim0 vfb divider
cwfb vfb vss 50f
xdut vin_dut vss inp vfb ib en out comparator

* Same divider with no comparator on its tap, the undisturbed VFB for the kick
xref vout vdd vccd vss en range trim3 trim2 trim1 trim0 vfb_ref divider
cwref vfb_ref vss 50f

* NEXT STAGE, THE CONTROL LATCH'S DEMAND INPUT
cwout out vss 20f
xloadp loadout out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn loadout out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(out) v(vfb) v(vfb_ref) v(vout) v(inp) v(vdd)
.tran 10n 820u 0 20n

.control
run
let vhalf = v(vdd)[0] / 2

* transitions on each ramp, VOUT rising then falling
let hi = v(out) gt vhalf
let n = length(hi)
let edges = abs(hi[1,n-1] - hi[0,n-2])
let tstep = time[1,n-1]
let first = edges * (tstep gt 15u) * (tstep lt 410u)
let second = edges * (tstep gt 410u)
let count_up = mean(first) * length(first)
let count_down = mean(second) * length(second)
echo "transitions_up = $&count_up"
echo "transitions_down = $&count_down"

* trip points referred to VOUT and VFB
meas tran tfall when v(out)=$&vhalf fall=1 from=15u
meas tran trise when v(out)=$&vhalf rise=1 from=410u
meas tran voutup find v(vout) at=$&tfall
meas tran voutdown find v(vout) at=$&trise
meas tran vfbup find v(vfb_ref) at=$&tfall
meas tran vfbdown find v(vfb_ref) at=$&trise
meas tran vrefup find v(inp) at=$&tfall
meas tran vrefdown find v(inp) at=$&trise
let thr_rise = (vfbup - vrefup) * 1e3
let thr_fall = (vfbdown - vrefdown) * 1e3
let hyst = thr_rise - thr_fall
echo "vout_trip_up_v = $&voutup"
echo "vout_trip_down_v = $&voutdown"
echo "thr_rise_mv = $&thr_rise"
echo "thr_fall_mv = $&thr_fall"
echo "hyst_mv = $&hyst"

* kick on VFB against the unloaded divider
* The difference at 15 us, before the first transition, is taken off, so a mismatch draw of the
* two dividers does not read as kick.
let diff = v(vfb) - v(vfb_ref)
meas tran offset find diff at=15u
let dev = abs(diff - offset) * 1e3
meas tran kick max dev from=15u to=820u
echo "kick_mv = $&kick"
.endc
.end
