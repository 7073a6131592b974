BUDVIB ibias lost during an on-time

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=5u vout_start={0.5*vset}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* VOUT low, so pulses repeat at the off-time
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* CUT
* The first gate rise after 12 us arms a memory node, and from then on a sink takes the whole
* 1 uA of the board's IBIAS source away from the pin.
barm mem 0 i = (time > 12u && v(xdut.gate) > v(xboard.cell)/2) ? -1u : 0
cmem mem 0 20f
rmem mem 0 1g
bcut ibias 0 i = v(mem) > 0.5 ? 1u : 0

.tran 10n 30u 0 200n
.save v(xboard.cell) v(xdut.gate) v(lx) v(mem) i(l.xboard.lmain)
.control
run
let half = v(xboard.cell)[0]/2
* gate pulses of the run, for the count of switching pulses
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"
meas tran t_cut when v(mem)=0.5 rise=1
meas tran t_rise find time when v(xdut.gate)=$&half rise=1 from=12u
meas tran t_fall when v(xdut.gate)=$&half fall=1 from=12u
meas tran lx_max max v(lx)
meas tran il_max max i(l.xboard.lmain)
let t_gate_high_us = (t_fall - t_rise)*1e6
let lx_max_v = lx_max
let il_max_ma = il_max*1e3
echo "t_gate_high_us = $&t_gate_high_us"
echo "lx_max_v = $&lx_max_v"
echo "il_max_ma = $&il_max_ma"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
