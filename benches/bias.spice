bias mirrors, enable and ibias detector

* SUPPLIES
vvin vin 0 {vdd}
vvinb vin vin_dut 0

* IBIAS, 1 uA with 100 Mohm across
* Full current to 40 us, down to zero over 40 us, held at zero for 20 us, and up again over 40 us.
iib 0 ibsrc pwl(0 1u 40u 1u 80u 0 100u 0 140u 1u)
rib ibsrc 0 100meg
vibm ibsrc ibias 0

* ENABLE
* High from 1 us, low from 20 us to 30 us.
ven ensrc 0 pwl(0 0 1u 0 1.005u {vdd} 20u {vdd} 20.005u 0 30u 0 30.005u {vdd})
ren ensrc en 1k

* DEVICE UNDER TEST
xdut vin_dut 0 ibias en ib_cmp ib_sns ib_off bias_ok bias
cok bias_ok 0 10f

* LOADS, PMOS DIODES AS IN THE BLOCKS
vmcmp lcmp ib_cmp 0
vmsns lsns ib_sns 0
vmoff loff ib_off 0
xlcmp lcmp lcmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsns lsns lsns vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloff loff loff vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HEADROOM, OUTPUTS HELD AT 0.5 V
iib2 0 ib2src 1u
rib2 ib2src 0 100meg
xdut2 vin 0 ib2src vin h_cmp h_sns h_off ok2 bias
vhcmp h_cmp 0 0.5
vhsns h_sns 0 0.5
vhoff h_off 0 0.5

.save v(bias_ok) v(en) i(vvinb) i(vibm) i(vmcmp) i(vmsns) i(vmoff) i(vhcmp) i(vhsns) i(vhoff) v(ib_cmp) v(ib_sns) v(ib_off) v(ibias)
.tran 10n 140u

* OUTPUT CURRENTS
.meas tran icmp avg i(vmcmp) from=15u to=19.5u
.meas tran isns avg i(vmsns) from=15u to=19.5u
.meas tran ioff avg i(vmoff) from=15u to=19.5u
.meas tran iin avg i(vibm) from=15u to=19.5u
.meas tran i_cmp_ua param='icmp*1e6'
.meas tran i_sns_ua param='isns*1e6'
.meas tran i_off_ua param='ioff*1e6'
.meas tran i_ibias_ua param='iin*1e6'
.meas tran cmp_err_pct param='(icmp/iin-1)*100'
.meas tran off_err_pct param='(ioff/iin-1)*100'
.meas tran sns_err_pct param='(isns/(6.25*iin)-1)*100'
.meas tran v_cmp_pin_v find v(ib_cmp) at=19.5u
.meas tran v_sns_pin_v find v(ib_sns) at=19.5u

* HEADROOM AT 0.5 V, AGAINST THE DIODE LOADS
.meas tran hcmp avg i(vhcmp) from=15u to=19.5u
.meas tran hsns avg i(vhsns) from=15u to=19.5u
.meas tran h_cmp_err_pct param='(-hcmp/icmp-1)*100'
.meas tran h_sns_err_pct param='(-hsns/isns-1)*100'

* BIAS_OK AND SUPPLY CURRENT
.meas tran bias_ok_v find v(bias_ok) at=19.5u
.meas tran ivin_en avg i(vvinb) from=15u to=19.5u
.meas tran ivin_en_ua param='ivin_en*1e6'

* ENABLE LOW
.meas tran toff trig v(en) val='vdd/2' fall=1 targ i(vmcmp) val=0.1u fall=1 td=19u
.meas tran t_off_ns param='toff*1e9'
.meas tran ivin_dis avg i(vvinb) from=25u to=29.5u
.meas tran ivin_dis_na param='ivin_dis*1e9'
.meas tran icmp_dis avg i(vmcmp) from=25u to=29.5u
.meas tran i_cmp_dis_na param='icmp_dis*1e9'
.meas tran bias_ok_dis_v find v(bias_ok) at=29.5u
.meas tran ton trig v(en) val='vdd/2' rise=1 td=29u targ i(vmcmp) val=0.9u rise=1 td=29u
.meas tran t_on_ns param='ton*1e9'

* IBIAS THRESHOLD OF BIAS_OK
.meas tran ithf find i(vibm) when v(bias_ok)='vdd/2' fall=1 td=40u
.meas tran ithr find i(vibm) when v(bias_ok)='vdd/2' rise=1 td=80u
.meas tran ib_th_fall_ua param='ithf*1e6'
.meas tran ib_th_rise_ua param='ithr*1e6'
.meas tran bias_ok_lost_v find v(bias_ok) at=99u

.end
