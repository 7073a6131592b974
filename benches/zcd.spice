* zcd: zero-current detector on a boost power stage, loaded by the control

.include $ROOT/benches/board.spice
.param vout_v=9 ipk=50m ton={47u*ipk/vdd}
* first pulse ends at t1, the blanking pulse resets at t2 with the switch still on, the fixed-mode
* pulse ends at t3
.param t1={1u + ton} t2=5.2u t3={11u + ton}

* SUPPLIES
vvdd vdd 0 {vdd}
vsup vin_dut vdd 0
vctl vin_ctl vdd 0

* POWER STAGE
* board inductor and Schottky, the kit switch at the power switch's size, and the sense
* amplifier's isolation device and pad on LX
rdcr vdd ind 1.5
lmain ind lx 47u
rpar ind lx 10.4k
xdiode lx vout schottky
vvout vout 0 {vout_v}
xswa lx gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.65 nf=50 ad=290 as=290 pd=60 ps=60
xswb lx gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.65 nf=50 ad=290 as=290 pd=60 ps=60
xsniso lx 0 sniso 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
cpad lx 0 1p
vgsw gsw_src 0 pwl(0 0 1u 0 1.002u {vdd} {t1} {vdd} {t1+2n} 0
+ 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0 11u 0 11.002u {vdd} {t3} {vdd} {t3+2n} 0)
rgsw gsw_src gsw 5

* INPUTS
* trip rises just before the gate falls and ends with it, as the sense amplifier's does. done is
* the monoflop's, low for its 2.2 us after each reset.
vmode mode_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
rmode mode_src mode 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtrip trip_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.515u {vdd} 0.516u 0
+ {t1-8n} 0 {t1-7n} {vdd} {t1+5n} {vdd} {t1+6n} 0
+ {t2-8n} 0 {t2-7n} {vdd} {t2+5n} {vdd} {t2+6n} 0
+ {t3-8n} 0 {t3-7n} {vdd} {t3+5n} {vdd} {t3+6n} 0)
rtrip trip_src trip 1k
vdone done_src 0 pwl(0 {vdd} 0.508u {vdd} 0.513u 0 0.7u 0 0.705u {vdd}
+ {t1-7n} {vdd} {t1-2n} 0 {t1+2.2u} 0 {t1+2.205u} {vdd}
+ {t2-7n} {vdd} {t2-2n} 0 {t2+2.2u} 0 {t2+2.205u} {vdd}
+ {t3-7n} {vdd} {t3-2n} 0 {t3+2.2u} 0 {t3+2.205u} {vdd})
rdone done_src done 1k
vdemand demand_src 0 0
rdemand demand_src demand 1k
vlimit limit_src 0 0
rlimit limit_src limit 1k
vbias_ok bias_ok_src 0 {vdd}
rbias_ok bias_ok_src bias_ok 1k

* times for the measures
vprm_t1 prm_t1 0 {t1}
vprm_t3 prm_t3 0 {t3}

* DETECTOR AND CONTROL
* a 0 V meter here stopped ss_cold at the mode edge with a time step too small
rlxm lx lx_dut 1
xdut vin_dut 0 lx_dut mode en run_off done zero zcd
xctl vin_ctl 0 bias_ok demand trip done limit zero on run_off control
cwzero zero 0 20f
cwrun run_off 0 20f

.save v(lx) v(zero) v(run_off) v(vdd) v(mode) i(vsup) @rlxm[i] v(on) v(prm_t1) v(prm_t3)
.options method=gear
.tran 1n 16u 0 2n

.control
run
let vin = v(vdd)[0]
let vhalf = vin / 2
let t1 = v(prm_t1)[0]
let t3 = v(prm_t3)[0]
let t3_edge = t3 + 30e-9

* delay, LX crossing VIN to zero
meas tran tlx when v(lx)=$&vin fall=1 from=$&t1
meas tran tzero when v(zero)=$&vhalf rise=1 from=$&t1
let delay_ns = (tzero - tlx) * 1e9
echo "delay_ns = $&delay_ns"
meas tran lx_detect find v(lx) at=tzero
let lx_detect_below_vin_v = vin - lx_detect
echo "lx_detect_below_vin_v = $&lx_detect_below_vin_v"

* blanking, end of reset to zero with LX low
meas tran trun when v(run_off)=$&vhalf rise=1 from=5.1u
meas tran tblank when v(zero)=$&vhalf rise=1 from=5.1u
let blanking_ns = (tblank - trun) * 1e9
echo "blanking_ns = $&blanking_ns"
meas tran lx_blank find v(lx) at=tblank
echo "lx_blank_v = $&lx_blank"

* zero held until done after LX has rung back up, and never high in the fixed mode
meas tran zero_held find v(zero) at=7.3u
let zero_held_v = zero_held
echo "zero_held_v = $&zero_held_v"
meas tran zero_fixed_max_v max v(zero) from=10.5u to=16u
echo "zero_fixed_max_v = $&zero_fixed_max_v"
meas tran on_max_v max v(on)
echo "on_max_v = $&on_max_v"

* supply current and charge
meas tran izcd avg i(vsup) from=8u to=9.8u
meas tran ifixed avg i(vsup) from=14.5u to=15.9u
meas tran qoff integ i(vsup) from=$&t1 to=4u
let iidle_zcd_na = -1e9 * izcd
let iidle_fixed_na = -1e9 * ifixed
let qoff_pc = -1e12 * qoff
echo "iidle_zcd_na = $&iidle_zcd_na"
echo "iidle_fixed_na = $&iidle_fixed_na"
echo "qoff_pc = $&qoff_pc"

* LX capacitance in the fixed mode, from the charge into the lx pin over the turn-off edge
meas tran qlx integ @rlxm[i] from=$&t3 to=$&t3_edge
meas tran lx_low find v(lx) at=$&t3
meas tran lx_high find v(lx) at=$&t3_edge
let clx_ff = 1e15 * qlx / (lx_high - lx_low)
echo "clx_ff = $&clx_ff"
.endc
.end
