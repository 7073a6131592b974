* limit_timer: on-time limit on the resistor, from the switch gate

* SUPPLY AND BIAS RESISTOR
vvdd vdd 0 {vdd}
vsup vin vdd 0
xrmax ib 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=420
* wire loads at the top level, and the control's input on limit
cwib ib 0 50f
cwlimit limit 0 50f

* GATE
* A long pulse, a second one 20 ns after its fall, an idle gap and a third pulse.
vgate gsrc 0 pwl(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0 10.025u 0 10.03u {vdd}
+ 18u {vdd} 18.005u 0 24u 0 24.005u {vdd} 32u {vdd} 32.005u 0)
rgate gsrc gate 100

xdut vin 0 gate ib limit limit_timer

.save v(gate) v(limit) v(xdut.ramp) v(vdd) i(vsup)
.options method=gear
.tran 5n 34u 0 20n

.control
run
let vhalf = v(vdd)[0] / 2

* limit time, fresh and 20 ns after a fall
meas tran trise1 when v(gate)=$&vhalf rise=1
meas tran tlim1 when v(limit)=$&vhalf rise=1
meas tran trise2 when v(gate)=$&vhalf rise=2
meas tran tlim2 when v(limit)=$&vhalf rise=2
meas tran trise3 when v(gate)=$&vhalf rise=3
meas tran tlim3 when v(limit)=$&vhalf rise=3
let tmax = (tlim3 - trise3) * 1e6
let tmax_first = (tlim1 - trise1) * 1e6
let tmax_repeat = (tlim2 - trise2) * 1e6
echo "tmax_us = $&tmax"
echo "tmax_first_us = $&tmax_first"
echo "tmax_repeat_us = $&tmax_repeat"
let repeat_pct = 100 * (tmax_repeat - tmax) / tmax
echo "repeat_pct = $&repeat_pct"
meas tran vtrip find v(xdut.ramp) at=tlim3
let vtrip_frac = vtrip / v(vdd)[0]
echo "trip_fraction = $&vtrip_frac"

* ramp refilled and limit low after the gate falls
let vfull = v(vdd)[0] * 0.9
meas tran tfall1 when v(gate)=$&vhalf fall=1
meas tran tfull1 when v(xdut.ramp)=$&vfull rise=1
meas tran tlimf1 when v(limit)=$&vhalf fall=1
let refill = (tfull1 - tfall1) * 1e9
let limit_fall = (tlimf1 - tfall1) * 1e9
echo "refill_ns = $&refill"
echo "limit_fall_ns = $&limit_fall"

* supply current, idle, timing and limited
meas tran iidle avg i(vsup) from=21u to=23.9u
meas tran itiming avg i(vsup) from=24.1u to=25.5u
meas tran ilimited avg i(vsup) from=29u to=31.9u
meas tran qreset integ i(vsup) from=32u to=33u
let iidle_na = -1e9 * iidle
let itiming_na = -1e9 * itiming
let ilimited_na = -1e9 * ilimited
let qreset_pc = -1e12 * qreset
echo "iidle_na = $&iidle_na"
echo "itiming_na = $&itiming_na"
echo "ilimited_na = $&ilimited_na"
echo "qreset_pc = $&qreset_pc"
.endc
.end
