* monoflop: off-time on the bias sink

* SUPPLY AND BIAS SINK
vvdd vdd 0 {vdd}
vsupa vin_off vdd 0
iref vdd nbias 1u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink ib_off nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load of the ib net at the top level
cwoff ib_off 0 50f

* VREF
vref refsrc 0 1.2
rref refsrc vref 10k
cref vref 0 100p

* RUN
vrun runsrc 0 pulse(0 {vdd} 2u 5n 5n 9u 12u)
rrun runsrc run 1k

xoff vin_off 0 run ib_off vref done_off monoflop
cdoneoff done_off 0 10f

.save v(run) v(done_off) v(vdd) i(vsupa)
.options method=gear
.tran 5n 38u 0 20n

.control
run
let vhalf = v(vdd)[0] / 2

* third pulse, run rises at 26 us
meas tran trun when v(run)=$&vhalf rise=3
meas tran tdoff when v(done_off)=$&vhalf rise=3
let toff = (tdoff - trun) * 1e6
echo "toff_us = $&toff"

* first pulse
meas tran trun1 when v(run)=$&vhalf rise=1
meas tran tdoff1 when v(done_off)=$&vhalf rise=1
let toff1 = (tdoff1 - trun1) * 1e6
echo "toff_first_us = $&toff1"

* done after run starts to fall
let vstart = v(vdd)[0] * 0.9
meas tran trunf when v(run)=$&vstart fall=3
meas tran tdf when v(done_off)=$&vhalf fall=3
let tdonefall = (tdf - trunf) * 1e9
echo "done_fall_ns = $&tdonefall"

* supply current, done and idle
meas tran ioffd avg i(vsupa) from=33u to=34.8u
meas tran ioffi avg i(vsupa) from=36u to=37.8u
let idone = -1e9 * ioffd
let iidle = -1e9 * ioffi
echo "idone_na = $&idone"
echo "iidle_na = $&iidle"
.endc
.end
