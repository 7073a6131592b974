BUDVIB start: whole IP from enable, first pulses

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=5u vout_start={vdd-0.2}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* VOUT starts at VIN less the Schottky's drop
.include $ROOT/benches/divider_start.spice

.tran 10n 25u 0 200n
.save v(xboard.cell) v(xdut.gate) v(en) v(xboard.vccd_b)
.control
run
let half = v(xboard.cell)[0]/2
* gate pulses of the run, for the count of switching pulses
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"
let en_half = v(xboard.vccd_b)[0]/2
meas tran t_enable when v(en)=$&en_half rise=1
meas tran t_first when v(xdut.gate)=$&half rise=1
let first_pulse_us = (t_first - t_enable)*1e6
echo "first_pulse_us = $&first_pulse_us"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
