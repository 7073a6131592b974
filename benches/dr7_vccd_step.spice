BUDVIB converter with VCCD lost and restored in regulation

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=2u vout_start=8.97 t_arm=30u t_off=60

xboard vin vccd_board vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* VOUT just below regulation
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* VCCD STEP
* The first gate rise after t_arm arms mem, so VCCD is lost in the middle of a regulation pulse.
* tmr then counts microseconds, and the vccd pin follows the board for all but t_off of them, with
* 100 ns edges. The en pin stays driven high, the harder case for the level-shifter clamp.
barm mem 0 i = (time > {t_arm} && v(xdut.gate) > v(xboard.cell)/2) ? -1u : 0
cmem mem 0 20f
btmr tmr 0 i = v(mem) > 0.5 ? -1u : 0
ctmr tmr 0 1p
bcut cut 0 v = min(1, max(0, v(tmr)/0.1)) - min(1, max(0, (v(tmr) - {t_off})/0.1))
bvccd vccd vccd_board v = -v(vccd_board)*v(cut)

.tran 20n 240u 0 5u
.save v(vccd) v(vccd_board) v(xdut.gate) v(xdut.en_v) v(lx) v(xboard.vout_cap) v(xboard.cell) v(divider_max)
.control
run
let half = v(xboard.cell)[0]/2
let vccd_half = v(vccd_board)[0]/2

* VCCD edges
meas tran t_cut when v(vccd)=$&vccd_half fall=1
meas tran t_back when v(vccd)=$&vccd_half rise=1
let t_quiet = t_cut + 1u

* switching stops, gate low until VCCD returns
meas tran t_stop when v(xdut.gate)=$&half fall=1 from=$&t_cut
meas tran t_en_low when v(xdut.en_v)=$&half fall=1 from=$&t_cut
meas tran gate_off_max max v(xdut.gate) from=$&t_quiet to=$&t_back

* restart
meas tran t_restart when v(xdut.gate)=$&half rise=1 from=$&t_back

* VOUT and LX
meas tran vout_cut find v(xboard.vout_cap) at=$&t_cut
meas tran vout_min min v(xboard.vout_cap) from=$&t_cut to=$&t_restart
meas tran lx_max max v(lx)

let vccd_off_us = (t_back - t_cut)*1e6
let stop_us = (t_stop - t_cut)*1e6
let en_v_low_us = (t_en_low - t_cut)*1e6
let gate_off_max_v = gate_off_max
let restart_us = (t_restart - t_back)*1e6
let vout_droop_mv = (vout_cut - vout_min)*1e3
let vout_min_v = vout_min
let lx_max_v = lx_max
echo "vccd_off_us = $&vccd_off_us"
echo "stop_us = $&stop_us"
echo "en_v_low_us = $&en_v_low_us"
echo "gate_off_max_v = $&gate_off_max_v"
echo "restart_us = $&restart_us"
echo "vout_droop_mv = $&vout_droop_mv"
echo "vout_min_v = $&vout_min_v"
echo "lx_max_v = $&lx_max_v"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
