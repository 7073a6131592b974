BUDVIB load step: whole IP in regulation at 9 V, load 10 uA to 100 uA

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=10u iload_step=100u t_step=4.2m code_peak=8 code_vout=8 t_en=10u
.param vout_start={0.995*vset}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* 0.5% below the setpoint, so a short burst after enable brings VOUT into regulation
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* added load, at the pin
* The board's own load sits 50 mohm away on the board side of the bond, 5 uV apart at 100 uA.
istep vout 0 pulse(0 {iload_step-iload} {t_step} 100n 100n 1 2)

* conditions for the record
vprm_vset prm_vset 0 {vset}
vprm_iload prm_iload 0 {iload}
vprm_iload_step prm_iload_step 0 {iload_step}
vprm_t_step prm_t_step 0 {t_step}

* about three 10 uA periods before the step and eight 100 uA periods after it
.tran 20n 5m 0 5u
.save v(xboard.vout_b) v(xdut.gate) v(xboard.cell) i(l.xboard.lmain) v(prm_vset) v(prm_iload)
+ v(prm_iload_step) v(prm_t_step)
.control
run
wrdata load_step.txt v(xboard.vout_b) v(xdut.gate) v(xboard.cell) i(l.xboard.lmain) v(prm_vset) v(prm_iload) v(prm_iload_step) v(prm_t_step)
let t_step_s = v(prm_t_step)[0]
meas tran vout_step_min min v(xboard.vout_b) from=$&t_step_s
meas tran vout_step_max max v(xboard.vout_b) from=$&t_step_s
meas tran vout_before_min min v(xboard.vout_b) from=1m to=$&t_step_s
meas tran vout_before_max max v(xboard.vout_b) from=1m to=$&t_step_s
echo "vout_step_min_v = $&vout_step_min"
echo "vout_step_max_v = $&vout_step_max"
echo "vout_before_min_v = $&vout_before_min"
echo "vout_before_max_v = $&vout_before_max"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
