* DIVIDER START
* Reads .params vset and vout_start. The kit's res_xhigh_po can leave the divider hundreds of volts
* off in the operating point search, so each node is guessed at its code 8 share of the starting
* VOUT in the range that vset selects.
.nodeset v(xdut.xdivider.t1)={vout_start*(vset > 7.5 ? 0.7837 : 0.8003)}
.nodeset v(xdut.xdivider.t2)={vout_start*(vset > 7.5 ? 0.5671 : 0.6005)}
.nodeset v(xdut.xdivider.t3)={vout_start*(vset > 7.5 ? 0.3503 : 0.4004)}
.nodeset v(xdut.vfb)={vout_start*(vset > 7.5 ? 0.1333 : 0.2001)}
.nodeset v(xdut.xdivider.n9_3)={vout_start*(vset > 7.5 ? 0.007356 : 0.08388)}
.nodeset v(xdut.xdivider.n9_2)={vout_start*(vset > 7.5 ? 0.007311 : 0.08386)}
.nodeset v(xdut.xdivider.n9_1)={vout_start*(vset > 7.5 ? 0.003146 : 0.08002)}
.nodeset v(xdut.xdivider.n9_0)={vout_start*(vset > 7.5 ? 0.001064 : 0.07809)}
.nodeset v(xdut.xdivider.mid)={vout_start*(vset > 7.5 ? 2.23e-05 : 0.07713)}
.nodeset v(xdut.xdivider.s9_2)={vout_start*(vset > 7.5 ? 0.003146 : 0.01022)}
.nodeset v(xdut.xdivider.s9_1)={vout_start*(vset > 7.5 ? 0.001064 : 0.01015)}
.nodeset v(xdut.xdivider.s9_0)={vout_start*(vset > 7.5 ? 2.23e-05 : 0.01012)}
.nodeset v(xdut.xdivider.n6_3)={vout_start*(vset > 7.5 ? 0 : 0.01183)}
.nodeset v(xdut.xdivider.n6_2)={vout_start*(vset > 7.5 ? 0 : 0.01179)}
.nodeset v(xdut.xdivider.n6_1)={vout_start*(vset > 7.5 ? 0 : 0.005053)}
.nodeset v(xdut.xdivider.n6_0)={vout_start*(vset > 7.5 ? 0 : 0.001684)}

* highest divider node voltage, read at the first time point
bdivider_max divider_max 0 v=max(abs(v(xdut.xdivider.t1)), max(abs(v(xdut.xdivider.t2)),
+ max(abs(v(xdut.xdivider.t3)), max(abs(v(xdut.vfb)), max(abs(v(xdut.xdivider.n9_3)),
+ max(abs(v(xdut.xdivider.n9_2)), max(abs(v(xdut.xdivider.n9_1)), max(abs(v(xdut.xdivider.n9_0)),
+ max(abs(v(xdut.xdivider.mid)), max(abs(v(xdut.xdivider.s9_2)), max(abs(v(xdut.xdivider.s9_1)),
+ max(abs(v(xdut.xdivider.s9_0)), max(abs(v(xdut.xdivider.n6_3)), max(abs(v(xdut.xdivider.n6_2)),
+ max(abs(v(xdut.xdivider.n6_1)), abs(v(xdut.xdivider.n6_0)))))))))))))))))
.save v(divider_max)
