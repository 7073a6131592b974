BUDVIB shutdown current: en low, no load, VOUT settled near VIN

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=0 code_peak=8 code_vout=8 t_en=1 vout_start={vdd - 0.05}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* en rises only after the run ends. VOUT has no .ic: the operating point leaves it where the
* Schottky passes what the vout pin draws, because a start a Schottky drop below VIN would charge
* the 470 nF through the diode's 125 kohm at zero bias for tens of ms and swamp the figure.
.include $ROOT/benches/divider_start.spice

.tran 1u 300u 0 10u
.save i(v.xboard.vcell) i(v.xboard.vvin_pin) i(v.xboard.vvccd) i(l.xboard.lmain) v(xboard.cell)
+ v(xboard.vout_cap) v(xdut.gate) v(divider_max)
.control
run
let half = v(xboard.cell)[0]/2
* gate pulses of the run, for the count of switching pulses
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"
meas tran icell avg i(v.xboard.vcell) from=100u to=300u
meas tran ivin avg i(v.xboard.vvin_pin) from=100u to=300u
meas tran ivccd avg i(v.xboard.vvccd) from=100u to=300u
meas tran iind avg i(l.xboard.lmain) from=100u to=300u
meas tran vout_early find v(xboard.vout_cap) at=100u
meas tran vout_late find v(xboard.vout_cap) at=300u
meas tran gate_max max v(xdut.gate) from=1u to=300u

* cell current, with the vin pin and the path through the inductor beside it
let shutdown_cell_ua = -icell*1e6
let shutdown_vin_ua = ivin*1e6
let shutdown_lx_ua = iind*1e6
let shutdown_vccd_ua = -ivccd*1e6
echo "shutdown_cell_ua = $&shutdown_cell_ua"
echo "shutdown_vin_ua = $&shutdown_vin_ua"
echo "shutdown_lx_ua = $&shutdown_lx_ua"
echo "shutdown_vccd_ua = $&shutdown_vccd_ua"

* VOUT below VIN, and its drift over the window
let vout_below_vin_mv = (v(xboard.cell)[0] - vout_late)*1e3
let vout_drift_uv = (vout_late - vout_early)*1e6
echo "vout_below_vin_mv = $&vout_below_vin_mv"
echo "vout_drift_uv = $&vout_drift_uv"
echo "gate_max_v = $&gate_max"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
