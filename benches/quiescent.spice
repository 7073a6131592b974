BUDVIB quiescent current: enabled and idle, VOUT above the setpoint

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=0 code_peak=8 code_vout=8 t_en=10u vout_start={1.03*vset}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* 3% above the setpoint, so the comparator never asks for a pulse
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

.tran 50n 300u 0 200n
.save v(xboard.cell) i(v.xboard.vvin_pin) i(l.xboard.lmain) v(xdut.gate) v(xboard.vout_cap)
.control
run
let half = v(xboard.cell)[0]/2
* gate pulses of the run, for the count of switching pulses
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"
meas tran ivin avg i(v.xboard.vvin_pin) from=200u to=300u
meas tran iind avg i(l.xboard.lmain) from=200u to=300u
meas tran gate_max max v(xdut.gate) from=20u to=300u
* vin pin current plus the 1 uA of IBIAS; the diode's leakage comes back through the inductor
let iq_ua = ivin*1e6 + 1
let schottky_leak_ua = -iind*1e6
echo "iq_ua = $&iq_ua"
echo "schottky_leak_ua = $&schottky_leak_ua"
echo "gate_max_v = $&gate_max"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
