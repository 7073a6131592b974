* DIVIDER START
* Reads .params vdd and vout_start. The kit's res_xhigh_po can leave the divider hundreds of volts
* off in the operating point search, so each node is guessed. Every whole-IP bench starts with en
* low, where the divider is open and carries no current, so every node lies at VOUT, but the
* lower ones no more than a junction drop above VIN, where the clamps to vin hold them.
.nodeset v(xdut.xdivider.t1)={min(vout_start, vdd + 0.45) + 0.75*max(vout_start - vdd - 0.45, 0)}
.nodeset v(xdut.xdivider.t2)={min(vout_start, vdd + 0.45) + 0.5*max(vout_start - vdd - 0.45, 0)}
.nodeset v(xdut.xdivider.t3)={min(vout_start, vdd + 0.45) + 0.25*max(vout_start - vdd - 0.45, 0)}
.nodeset v(xdut.vfb)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.mid)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n6_3)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n6_2)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n6_1)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n6_0)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n9_3)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n9_2)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n9_1)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.n9_0)={min(vout_start, vdd + 0.45)}
.nodeset v(xdut.xdivider.foot)={min(vout_start, vdd + 0.45)}

* highest divider node voltage, read at the first time point
bdivider_max divider_max 0 v=max(abs(v(xdut.xdivider.t1)), max(abs(v(xdut.xdivider.t2)),
+ max(abs(v(xdut.xdivider.t3)), max(abs(v(xdut.vfb)), max(abs(v(xdut.xdivider.mid)),
+ max(abs(v(xdut.xdivider.n6_3)), max(abs(v(xdut.xdivider.n6_2)), max(abs(v(xdut.xdivider.n6_1)),
+ max(abs(v(xdut.xdivider.n6_0)), max(abs(v(xdut.xdivider.n9_3)), max(abs(v(xdut.xdivider.n9_2)),
+ max(abs(v(xdut.xdivider.n9_1)), max(abs(v(xdut.xdivider.n9_0)), max(abs(v(xdut.xdivider.s9_2)),
+ max(abs(v(xdut.xdivider.s9_1)), max(abs(v(xdut.xdivider.s9_0)), abs(v(xdut.xdivider.foot))))))))))))))))))
.save v(divider_max)
