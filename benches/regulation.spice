BUDVIB regulation: whole IP and board started just above regulation

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=1u vout_start={1.003*vset}

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* 0.3% above the setpoint, so the first pulse already starts at the comparator's threshold
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* conditions for the post script
vprm_vset prm_vset 0 {vset}
vprm_iload prm_iload 0 {iload}

* the wait down to the threshold and five regulation pulses at 100 uA
.tran 20n 0.7m 0 5u
.save v(xboard.vout_cap) v(xboard.vout_b) v(lx) v(xdut.gate) v(xboard.cell) i(v.xboard.vcell)
+ v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd) i(l.xboard.lmain) v(en) v(prm_vset) v(prm_iload)
+ v(vss) v(xdut.trip) v(xdut.limit) v(xdut.en_v) v(xdut.bias_ok)
.control
run
wrdata regulation.txt v(xboard.vout_cap) v(xboard.vout_b) v(lx) v(xdut.gate) v(xboard.cell) i(v.xboard.vcell) v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd) i(l.xboard.lmain) v(en) v(prm_vset) v(prm_iload) v(vss) v(xdut.trip) v(xdut.limit) v(xdut.en_v) v(xdut.bias_ok)
.endc
.end
