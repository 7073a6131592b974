BUDVIB converter at trim_vout 15

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=15 t_en=2u vout_start=9.396

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* VOUT about 0.5% below the code 15 setpoint (+4.92%), below every sample's regulation
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* setpoint, read by the measurements
vprm_vset prm_vset 0 {vset}

.tran 20n 400u 0 5u
.save v(xdut.gate) v(lx) v(xboard.vout_b) v(xboard.vout_cap) v(xboard.cell) v(prm_vset) v(divider_max)
.control
run
let half = v(xboard.cell)[0]/2

* two whole regulation periods after the start-up burst
meas tran t_first when v(xdut.gate)=$&half rise=1 from=120u
meas tran t_last when v(xdut.gate)=$&half rise=3 from=120u
meas tran vout_avg avg v(xboard.vout_b) from=$&t_first to=$&t_last
meas tran lx_reg max v(lx) from=$&t_first to=$&t_last
meas tran lx_max max v(lx)

let vout_v = vout_avg
let vout_err_pct = (vout_avg/v(prm_vset)[0] - 1)*100
let period_us = (t_last - t_first)*1e6/2
let lx_regulation_max_v = lx_reg
let lx_max_v = lx_max
echo "vout_v = $&vout_v"
echo "vout_err_pct = $&vout_err_pct"
echo "period_us = $&period_us"
echo "lx_regulation_max_v = $&lx_regulation_max_v"
echo "lx_max_v = $&lx_max_v"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
