BUDVIB LX capacitance with the switch off: switch drain, sense amplifier, Schottky and pad

.param vset=9

* SUPPLY AND BIAS
vcell vin 0 {vdd}
iibias 0 ibias 1u
ribias ibias 0 100meg
xbias vin 0 ibias en vin ib_sns vin bias_ok bias
cw_ib ib_sns 0 50f
ren en vin 1k

* SWITCH HELD OFF, code 8
von on 0 0
xdriver vin 0 on gate gate_driver
xswitch lx sns gate 0 vin power_switch
xsense vin 0 lx sns gate en ib_sns vin 0 0 0 trip armed sense_amp
cw_trip trip 0 20f
cw_armed armed 0 20f

* BOARD SIDE OF LX
.include $ROOT/benches/board.spice
xpad lx_b lx 0 bondpad
xdiode lx_b vout schottky
vvout vout 0 {vset}

* LX SWEEP
* LX is driven from VIN to vset and back in 50 ns each way. The two windows are alike in time and
* voltage, so the DC leakage cancels in the difference of their charges.
vlx lx_b 0 pwl(0 {vdd} 100n {vdd} 150n {vset} 250n {vset} 300n {vdd})

.tran 0.1n 350n 0 0.5n
.save i(vlx) v(lx_b) v(vout)
.control
run
meas tran q_up integ i(vlx) from=50n to=200n
meas tran q_down integ i(vlx) from=200n to=350n
let swing = v(vout)[0] - v(lx_b)[0]
let clx_pf = 1e12*(q_down - q_up)/(2*swing)
echo "clx_pf = $&clx_pf"
.endc
.end
