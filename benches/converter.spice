BUDVIB converter: whole IP and board from enable

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param code_peak=8 code_vout=8 t_en=10u vout_start={vdd-0.2}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* VOUT starts at VIN less the Schottky's drop
.include $ROOT/benches/divider_start.spice

* conditions for the post script
vprm_vset prm_vset 0 {vset}
vprm_iload prm_iload 0 {iload}

* 1.5 ms from enable and about six regulation periods
.tran 20n 2.11m 0 5u
.save v(xboard.vout_cap) v(xboard.vout_b) v(lx) v(xdut.gate) v(xboard.cell) i(v.xboard.vcell)
+ v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd) i(l.xboard.lmain) v(en) v(prm_vset) v(prm_iload)
+ v(vss) v(xdut.trip) v(xdut.limit) v(xdut.en_v) v(xdut.bias_ok)
.control
run
wrdata converter.txt v(xboard.vout_cap) v(xboard.vout_b) v(lx) v(xdut.gate) v(xboard.cell) i(v.xboard.vcell) v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd) i(l.xboard.lmain) v(en) v(prm_vset) v(prm_iload) v(vss) v(xdut.trip) v(xdut.limit) v(xdut.en_v) v(xdut.bias_ok)
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
