BUDVIB converter with the vout pin bonded through 1 Gohm

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=2u vout_cap_start=9 vout_start={vout_cap_start*9/1009}

xboard vin vccd vss lx vout_board vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* OPEN BOND
* The 9 Mohm divider holds the pin near 0.08 V, so VFB stays below VREF and the loop is open.
rbond_open vout_board vout 1g
cpin vout vss 1p

* enable time in us, read by the measurements
vprm_ten prm_ten 0 {t_en*1e6}

* VOUT at regulation, the divider at its share of the pin
.ic v(xboard.vout_cap)={vout_cap_start}
.include $ROOT/benches/divider_start.spice

* The transient stops once VOUT passes 10.3 V, where LX is already above 10.5 V.
.tran 20n 300u 0 5u
.save v(xdut.gate) v(lx) v(xboard.vout_cap) v(xboard.cell) v(xdut.vfb) v(prm_ten) v(divider_max)
.control
stop when v(xboard.vout_cap) > 10.3
run
let half = v(xboard.cell)[0]/2

meas tran t_first when v(xdut.gate)=$&half rise=1
meas tran t_pass when v(lx)=10.5 rise=1
meas tran vfb_max max v(xdut.vfb) from=$&t_first
meas tran vout_50 find v(xboard.vout_cap) at=52u
meas tran vout_150 find v(xboard.vout_cap) at=152u
meas tran lx_50 max v(lx) from=42u to=52u
meas tran lx_100 max v(lx) from=92u to=102u
meas tran lx_150 max v(lx) from=142u to=152u
meas tran lx_max max v(lx)

let pass_us = t_pass*1e6 - v(prm_ten)[0]
let vout_rate_v_per_ms = (vout_150 - vout_50)/100u*1e-3
let vfb_max_v = vfb_max
let lx_50us_v = lx_50
let lx_100us_v = lx_100
let lx_150us_v = lx_150
let lx_max_v = lx_max
echo "pass_us = $&pass_us"
echo "vout_rate_v_per_ms = $&vout_rate_v_per_ms"
echo "vfb_max_v = $&vfb_max_v"
echo "lx_50us_v = $&lx_50us_v"
echo "lx_100us_v = $&lx_100us_v"
echo "lx_150us_v = $&lx_150us_v"
echo "lx_max_v = $&lx_max_v"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
