BUDVIB sense delay: switch, driver and sense amplifier from idle

.param code=8

* SUPPLY AND BIAS
* ib_sns comes from the bias block on the board's 1 uA, so a mismatch sample draws its mirrors too.
vcell cell 0 {vdd}
rcell cell vin 0.1
ccell vin 0 10u
iibias 0 ibias 1u
ribias ibias 0 100meg
xbias vin 0 ibias en vin ib_sns vin bias_ok bias
cw_ib ib_sns 0 50f

* LOGIC PINS
ren en vin 1k
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(floor(code) - 2*floor(code/2))}
* slow ramp from 3 us, first real pulse after 100 us of idle, second after a full off-time
von on_src 0 pwl(0 0 3u 0 3.005u {vdd} 24u {vdd} 24.005u 0 124u 0 124.005u {vdd} 125.2u {vdd}
+ 125.205u 0 127.3u 0 127.305u {vdd} 128.5u {vdd} 128.505u 0)
ron on_src on 1k

* SWITCH, DRIVER AND SENSE AMPLIFIER
* One copy takes both ramps, so the static trip and the delay come from the same mismatch draw.
xdriver vin 0 on gate gate_driver
xswitch lx sns gate 0 vin power_switch
xsense vin 0 lx sns gate en ib_sns t3 t2 t1 t0 trip armed sense_amp
cw_trip trip 0 20f
cw_armed armed 0 20f

* SLOW RAMP
* 3.5 mA/us from 3 us, while the inductor is cut off
iramp 0 lx pwl(0 0 3u 0 23u 70m 23.5u 0)

* BOARD INDUCTOR, connected once the slow ramp has ended
vil vin li 0
lind li lm 47u
rdcr lm lsw 1.5
rpar li lsw 10.4k
sind lsw lx ctl 0 swmod
vctl ctl 0 pwl(0 0 24.5u 0 24.6u 1)
.model swmod sw vt=0.5 vh=0.1 ron=1m roff=1e12
* the clamp stands for the diode path, which this bench never reaches
dclamp lx vclamp dmod
vclamp vclamp 0 9
.model dmod d is=1e-9 n=1.05

.tran 5n 129u
.save v(trip) v(armed) v(gate) i(vil) v(vin)
.control
run
let half = v(vin)[0]/2
meas tran t_slow when v(trip)=$&half rise=1
let itrip = (t_slow - 3u)*3.5e3
meas tran t_gate1 when v(gate)=$&half rise=1 td=100u
meas tran t_armed1 when v(armed)=$&half rise=1 td=100u
meas tran t_trip1 when v(trip)=$&half rise=1 td=100u
meas tran t_cross1 when i(vil)=$&itrip rise=1
meas tran t_trip2 when v(trip)=$&half rise=2 td=100u
meas tran t_cross2 when i(vil)=$&itrip rise=2
meas tran ipk1 find i(vil) at=t_trip1
meas tran ipk2 find i(vil) at=t_trip2
let delay_idle_ns = (t_trip1 - t_cross1)*1e9
let delay_repeat_ns = (t_trip2 - t_cross2)*1e9
let delay_ns = delay_idle_ns
if delay_repeat_ns > delay_idle_ns
  let delay_ns = delay_repeat_ns
end
let itrip_ma = itrip*1e3
let ipk_idle_ma = ipk1*1e3
let ipk_repeat_ma = ipk2*1e3
let blank_ns = (t_armed1 - t_gate1)*1e9
echo "itrip_static_ma = $&itrip_ma"
echo "ipk_idle_ma = $&ipk_idle_ma"
echo "ipk_repeat_ma = $&ipk_repeat_ma"
echo "delay_idle_ns = $&delay_idle_ns"
echo "delay_repeat_ns = $&delay_repeat_ns"
echo "delay_ns = $&delay_ns"
echo "blank_ns = $&blank_ns"
.endc
.end
