v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ESTIMATED WIRE LOADS} 1800 -1340 0 0 0.4 0.4 {}
T {Plain capacitors stand in for routing until the layout is extracted.} 1800 -1300 0 0 0.25 0.25 {}
C {iopin.sym} -200 -1200 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -1160 0 0 {name=p2 lab=vccd}
C {iopin.sym} -200 -1120 0 0 {name=p3 lab=vss}
C {iopin.sym} -200 -1080 0 0 {name=p4 lab=lx}
C {ipin.sym} -200 -1040 0 0 {name=p5 lab=vout}
C {ipin.sym} -200 -1000 0 0 {name=p6 lab=vref}
C {ipin.sym} -200 -960 0 0 {name=p7 lab=ibias}
C {ipin.sym} -200 -920 0 0 {name=p8 lab=en}
C {ipin.sym} -200 -880 0 0 {name=p9 lab=range}
C {ipin.sym} -200 -840 0 0 {name=p10 lab=trim_peak3}
C {ipin.sym} -200 -800 0 0 {name=p11 lab=trim_peak2}
C {ipin.sym} -200 -760 0 0 {name=p12 lab=trim_peak1}
C {ipin.sym} -200 -720 0 0 {name=p13 lab=trim_peak0}
C {ipin.sym} -200 -680 0 0 {name=p14 lab=trim_vout3}
C {ipin.sym} -200 -640 0 0 {name=p15 lab=trim_vout2}
C {ipin.sym} -200 -600 0 0 {name=p16 lab=trim_vout1}
C {ipin.sym} -200 -560 0 0 {name=p17 lab=trim_vout0}
C {ipin.sym} -200 -520 0 0 {name=p18 lab=zcd}
C {level_shifter.sym} 200 -1200 0 0 {name=xls_en}
C {lab_pin.sym} 100 -1240 0 0 {name=l22 lab=vccd}
C {lab_pin.sym} 100 -1220 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 100 -1200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 100 -1180 0 0 {name=l25 lab=en}
C {lab_pin.sym} 300 -1240 0 1 {name=l26 lab=en_v}
C {level_shifter.sym} 200 -880 0 0 {name=xls_trim_peak3}
C {lab_pin.sym} 100 -920 0 0 {name=l34 lab=vccd}
C {lab_pin.sym} 100 -900 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 100 -880 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 100 -860 0 0 {name=l37 lab=trim_peak3}
C {lab_pin.sym} 300 -920 0 1 {name=l38 lab=tp_v3}
C {level_shifter.sym} 200 -720 0 0 {name=xls_trim_peak2}
C {lab_pin.sym} 100 -760 0 0 {name=l40 lab=vccd}
C {lab_pin.sym} 100 -740 0 0 {name=l41 lab=vin}
C {lab_pin.sym} 100 -720 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 100 -700 0 0 {name=l43 lab=trim_peak2}
C {lab_pin.sym} 300 -760 0 1 {name=l44 lab=tp_v2}
C {level_shifter.sym} 200 -560 0 0 {name=xls_trim_peak1}
C {lab_pin.sym} 100 -600 0 0 {name=l46 lab=vccd}
C {lab_pin.sym} 100 -580 0 0 {name=l47 lab=vin}
C {lab_pin.sym} 100 -560 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 100 -540 0 0 {name=l49 lab=trim_peak1}
C {lab_pin.sym} 300 -600 0 1 {name=l50 lab=tp_v1}
C {level_shifter.sym} 200 -400 0 0 {name=xls_trim_peak0}
C {lab_pin.sym} 100 -440 0 0 {name=l52 lab=vccd}
C {lab_pin.sym} 100 -420 0 0 {name=l53 lab=vin}
C {lab_pin.sym} 100 -400 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 100 -380 0 0 {name=l55 lab=trim_peak0}
C {lab_pin.sym} 300 -440 0 1 {name=l56 lab=tp_v0}
C {level_shifter.sym} 200 -240 0 0 {name=xls_zcd}
C {lab_pin.sym} 100 -280 0 0 {name=l57 lab=vccd}
C {lab_pin.sym} 100 -260 0 0 {name=l58 lab=vin}
C {lab_pin.sym} 100 -240 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 100 -220 0 0 {name=l60 lab=zcd}
C {lab_pin.sym} 300 -280 0 1 {name=l61 lab=zcd_v}
C {bias.sym} 800 -1200 0 0 {name=xbias}
C {lab_pin.sym} 700 -1240 0 0 {name=l82 lab=vin}
C {lab_pin.sym} 700 -1220 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 700 -1200 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 700 -1180 0 0 {name=l85 lab=en_v}
C {lab_pin.sym} 900 -1240 0 1 {name=l86 lab=ib_cmp}
C {lab_pin.sym} 900 -1220 0 1 {name=l87 lab=ib_sns}
C {lab_pin.sym} 900 -1200 0 1 {name=l88 lab=ib_off}
C {lab_pin.sym} 900 -1180 0 1 {name=l89 lab=bias_ok}
C {divider.sym} 800 -900 0 0 {name=xdivider}
C {lab_pin.sym} 700 -980 0 0 {name=l91 lab=vout}
C {lab_pin.sym} 700 -960 0 0 {name=l92 lab=vin}
C {lab_pin.sym} 700 -940 0 0 {name=l92a lab=vccd}
C {lab_pin.sym} 700 -920 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 700 -900 0 0 {name=l93a lab=en_v}
C {lab_pin.sym} 700 -880 0 0 {name=l94 lab=range}
C {lab_pin.sym} 700 -860 0 0 {name=l95 lab=trim_vout3}
C {lab_pin.sym} 700 -840 0 0 {name=l96 lab=trim_vout2}
C {lab_pin.sym} 700 -820 0 0 {name=l97 lab=trim_vout1}
C {lab_pin.sym} 700 -800 0 0 {name=l98 lab=trim_vout0}
C {lab_pin.sym} 900 -980 0 1 {name=l99 lab=vfb}
C {comparator.sym} 800 -600 0 0 {name=xcomparator}
C {lab_pin.sym} 700 -660 0 0 {name=l101 lab=vin}
C {lab_pin.sym} 700 -640 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 700 -620 0 0 {name=l103 lab=vref}
C {lab_pin.sym} 700 -600 0 0 {name=l104 lab=vfb}
C {lab_pin.sym} 700 -580 0 0 {name=l105 lab=ib_cmp}
C {lab_pin.sym} 700 -560 0 0 {name=l106 lab=en_v}
C {lab_pin.sym} 900 -660 0 1 {name=l107 lab=demand}
C {control.sym} 800 -300 0 0 {name=xcontrol}
C {lab_pin.sym} 700 -360 0 0 {name=l109 lab=vin}
C {lab_pin.sym} 700 -340 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 700 -320 0 0 {name=l111 lab=bias_ok}
C {lab_pin.sym} 700 -300 0 0 {name=l112 lab=demand}
C {lab_pin.sym} 700 -280 0 0 {name=l113 lab=trip}
C {lab_pin.sym} 700 -260 0 0 {name=l114 lab=ready}
C {lab_pin.sym} 700 -240 0 0 {name=l115 lab=limit}
C {lab_pin.sym} 700 -220 0 0 {name=l115a lab=zero}
C {lab_pin.sym} 900 -360 0 1 {name=l116 lab=on}
C {lab_pin.sym} 900 -340 0 1 {name=l117 lab=run_off}
C {monoflop.sym} 800 0 0 0 {name=xoff}
C {lab_pin.sym} 700 -40 0 0 {name=l120 lab=vin}
C {lab_pin.sym} 700 -20 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l122 lab=run_off}
C {lab_pin.sym} 700 20 0 0 {name=l123 lab=ib_off}
C {lab_pin.sym} 700 40 0 0 {name=l124 lab=vref}
C {lab_pin.sym} 900 -40 0 1 {name=l125 lab=ready}
C {limit_timer.sym} 800 200 0 0 {name=xmax}
C {lab_pin.sym} 700 160 0 0 {name=l127 lab=vin}
C {lab_pin.sym} 700 180 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l129 lab=gate}
C {lab_pin.sym} 700 220 0 0 {name=l130 lab=ib_max}
C {lab_pin.sym} 900 160 0 1 {name=l132 lab=limit}
C {zcd.sym} 800 450 0 0 {name=xzcd}
C {lab_pin.sym} 700 390 0 0 {name=l300 lab=vin}
C {lab_pin.sym} 700 410 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 700 430 0 0 {name=l302 lab=lx}
C {lab_pin.sym} 700 450 0 0 {name=l303 lab=zcd_v}
C {lab_pin.sym} 700 470 0 0 {name=l304 lab=en_v}
C {lab_pin.sym} 700 490 0 0 {name=l305 lab=run_off}
C {lab_pin.sym} 700 510 0 0 {name=l306 lab=ready}
C {lab_pin.sym} 900 390 0 1 {name=l307 lab=zero}
C {gate_driver.sym} 1400 -1200 0 0 {name=xdriver}
C {lab_pin.sym} 1300 -1220 0 0 {name=l134 lab=vin}
C {lab_pin.sym} 1300 -1200 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1300 -1180 0 0 {name=l136 lab=on}
C {lab_pin.sym} 1500 -1220 0 1 {name=l137 lab=gate}
C {sense_amp.sym} 1400 -900 0 0 {name=xsense}
C {lab_pin.sym} 1300 -1000 0 0 {name=l139 lab=vin}
C {lab_pin.sym} 1300 -980 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1300 -960 0 0 {name=l141 lab=lx}
C {lab_pin.sym} 1300 -940 0 0 {name=l142 lab=sns}
C {lab_pin.sym} 1300 -920 0 0 {name=l143 lab=gate}
C {lab_pin.sym} 1300 -900 0 0 {name=l144 lab=en_v}
C {lab_pin.sym} 1300 -880 0 0 {name=l145 lab=ib_sns}
C {lab_pin.sym} 1300 -860 0 0 {name=l146 lab=tp_v3}
C {lab_pin.sym} 1300 -840 0 0 {name=l147 lab=tp_v2}
C {lab_pin.sym} 1300 -820 0 0 {name=l148 lab=tp_v1}
C {lab_pin.sym} 1300 -800 0 0 {name=l149 lab=tp_v0}
C {lab_pin.sym} 1500 -1000 0 1 {name=l150 lab=trip}
C {lab_pin.sym} 1500 -980 0 1 {name=l150a lab=armed}
C {power_switch.sym} 1400 -500 0 0 {name=xswitch}
C {lab_pin.sym} 1500 -520 0 1 {name=l152 lab=lx}
C {lab_pin.sym} 1500 -500 0 1 {name=l153 lab=sns}
C {lab_pin.sym} 1300 -520 0 0 {name=l154 lab=gate}
C {lab_pin.sym} 1300 -500 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1300 -480 0 0 {name=l155a lab=vin}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 300 2 0 {name=Rmax
W=0.35
L=420
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 270 0 0 {name=l157 lab=ib_max}
C {lab_pin.sym} 1100 330 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l159 lab=vss}
C {capa.sym} 1900 -1200 0 0 {name=Cw_en_v
m=1
value=20f}
C {lab_pin.sym} 1900 -1230 0 0 {name=l161 lab=en_v}
C {lab_pin.sym} 1900 -1170 0 0 {name=l162 lab=vss}
C {capa.sym} 2140 -1200 0 0 {name=Cw_tp_v3
m=1
value=20f}
C {lab_pin.sym} 2140 -1230 0 0 {name=l167 lab=tp_v3}
C {lab_pin.sym} 2140 -1170 0 0 {name=l168 lab=vss}
C {capa.sym} 2260 -1200 0 0 {name=Cw_tp_v2
m=1
value=20f}
C {lab_pin.sym} 2260 -1230 0 0 {name=l170 lab=tp_v2}
C {lab_pin.sym} 2260 -1170 0 0 {name=l171 lab=vss}
C {capa.sym} 2380 -1200 0 0 {name=Cw_tp_v1
m=1
value=20f}
C {lab_pin.sym} 2380 -1230 0 0 {name=l173 lab=tp_v1}
C {lab_pin.sym} 2380 -1170 0 0 {name=l174 lab=vss}
C {capa.sym} 2500 -1200 0 0 {name=Cw_tp_v0
m=1
value=20f}
C {lab_pin.sym} 2500 -1230 0 0 {name=l176 lab=tp_v0}
C {lab_pin.sym} 2500 -1170 0 0 {name=l177 lab=vss}
C {capa.sym} 2380 -1080 0 0 {name=Cw_demand
m=1
value=20f}
C {lab_pin.sym} 2380 -1110 0 0 {name=l191 lab=demand}
C {lab_pin.sym} 2380 -1050 0 0 {name=l192 lab=vss}
C {capa.sym} 2500 -1080 0 0 {name=Cw_trip
m=1
value=20f}
C {lab_pin.sym} 2500 -1110 0 0 {name=l194 lab=trip}
C {lab_pin.sym} 2500 -1050 0 0 {name=l195 lab=vss}
C {capa.sym} 1900 -960 0 0 {name=Cw_on
m=1
value=20f}
C {lab_pin.sym} 1900 -990 0 0 {name=l197 lab=on}
C {lab_pin.sym} 1900 -930 0 0 {name=l198 lab=vss}
C {capa.sym} 2020 -960 0 0 {name=Cw_ready
m=1
value=20f}
C {lab_pin.sym} 2020 -990 0 0 {name=l200 lab=ready}
C {lab_pin.sym} 2020 -930 0 0 {name=l201 lab=vss}
C {capa.sym} 2140 -960 0 0 {name=Cw_limit
m=1
value=20f}
C {lab_pin.sym} 2140 -990 0 0 {name=l203 lab=limit}
C {lab_pin.sym} 2140 -930 0 0 {name=l204 lab=vss}
C {capa.sym} 2260 -960 0 0 {name=Cw_run_off
m=1
value=20f}
C {lab_pin.sym} 2260 -990 0 0 {name=l206 lab=run_off}
C {lab_pin.sym} 2260 -930 0 0 {name=l207 lab=vss}
C {capa.sym} 2500 -960 0 0 {name=Cw_bias_ok
m=1
value=20f}
C {lab_pin.sym} 2500 -990 0 0 {name=l212 lab=bias_ok}
C {lab_pin.sym} 2500 -930 0 0 {name=l213 lab=vss}
C {capa.sym} 1900 -840 0 0 {name=Cw_vfb
m=1
value=50f}
C {lab_pin.sym} 1900 -870 0 0 {name=l215 lab=vfb}
C {lab_pin.sym} 1900 -810 0 0 {name=l216 lab=vss}
C {capa.sym} 2020 -840 0 0 {name=Cw_gate
m=1
value=100f}
C {lab_pin.sym} 2020 -870 0 0 {name=l218 lab=gate}
C {lab_pin.sym} 2020 -810 0 0 {name=l219 lab=vss}
C {capa.sym} 2260 -840 0 0 {name=Cw_ib_cmp
m=1
value=50f}
C {lab_pin.sym} 2260 -870 0 0 {name=l224 lab=ib_cmp}
C {lab_pin.sym} 2260 -810 0 0 {name=l225 lab=vss}
C {capa.sym} 2380 -840 0 0 {name=Cw_ib_sns
m=1
value=50f}
C {lab_pin.sym} 2380 -870 0 0 {name=l227 lab=ib_sns}
C {lab_pin.sym} 2380 -810 0 0 {name=l228 lab=vss}
C {capa.sym} 2500 -840 0 0 {name=Cw_ib_off
m=1
value=50f}
C {lab_pin.sym} 2500 -870 0 0 {name=l230 lab=ib_off}
C {lab_pin.sym} 2500 -810 0 0 {name=l231 lab=vss}
C {capa.sym} 1900 -720 0 0 {name=Cw_ib_max
m=1
value=50f}
C {lab_pin.sym} 1900 -750 0 0 {name=l233 lab=ib_max}
C {lab_pin.sym} 1900 -690 0 0 {name=l234 lab=vss}
C {capa.sym} 2020 -720 0 0 {name=Cw_zcd_v
m=1
value=20f}
C {lab_pin.sym} 2020 -750 0 0 {name=l310 lab=zcd_v}
C {lab_pin.sym} 2020 -690 0 0 {name=l311 lab=vss}
C {capa.sym} 2140 -720 0 0 {name=Cw_zero
m=1
value=20f}
C {lab_pin.sym} 2140 -750 0 0 {name=l313 lab=zero}
C {lab_pin.sym} 2140 -690 0 0 {name=l314 lab=vss}
