BUDVIB off-time: whole IP with VOUT held low

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=10u vout_start={0.5*vset}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* half the setpoint, so demand stays high and pulses repeat at the off-time
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

.tran 10n 40u 0 20n
.save v(xboard.cell) v(xdut.gate)
.control
run
let half = v(xboard.cell)[0]/2
* gate pulses of the run, for the count of switching pulses
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"
meas tran toff2 trig v(xdut.gate) val=$&half fall=2 targ v(xdut.gate) val=$&half rise=3
meas tran toff3 trig v(xdut.gate) val=$&half fall=3 targ v(xdut.gate) val=$&half rise=4
let toff_us = 1e6*toff2
if toff3 < toff2
  let toff_us = 1e6*toff3
end
echo "toff_us = $&toff_us"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
