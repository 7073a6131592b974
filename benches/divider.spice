divider trim steps in both ranges

* SUPPLIES
vvin vin 0 {vdd}
vvccd vccd 0 {vccd}
vvout vsrc 0 pulse(9 6 320u 1u 1u 320u 640u)
rvout vsrc vout 100

* LOGIC INPUTS
* A binary counter of pulse sources steps trim_vout through codes 0 to 15 every 20 us, first
* with range high, then with range low. The pins swing to VCCD, and en to VIN.
ven en 0 {vdd}
vrange rsrc 0 pulse({vccd} 0 320u 5n 5n 320u 640u)
vtrim0 t0src 0 pulse(0 {vccd} 20u 5n 5n 20u 40u)
vtrim1 t1src 0 pulse(0 {vccd} 40u 5n 5n 40u 80u)
vtrim2 t2src 0 pulse(0 {vccd} 80u 5n 5n 80u 160u)
vtrim3 t3src 0 pulse(0 {vccd} 160u 5n 5n 160u 320u)
rrange rsrc range 1k
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k
rtrim3 t3src trim3 1k

* DEVICE UNDER TEST
xdut vout vin vccd 0 en range trim3 trim2 trim1 trim0 vfb divider
cfb vfb 0 20f

.save v(vout) v(vfb) i(vvout) v(xdut.mid) v(xdut.t1) v(xdut.n9_3) v(xdut.n6_3)
.tran 50n 640u


.control
run

* operating point check, the kit's resistor can settle hundreds of volts off
meas tran node_max max v(xdut.t1)
meas tran vfb_max max v(vfb)

* current from vout
meas tran ivout9 avg i(vvout) from=165u to=175u
meas tran ivout6 avg i(vvout) from=485u to=495u

let ivout9 = -ivout9 * 1e6
let ivout6 = -ivout6 * 1e6
echo "ivout9_ua = $&ivout9"
echo "ivout6_ua = $&ivout6"
echo "node_max_v = $&node_max"
echo "vfb_max_v = $&vfb_max"

* VOUT for VFB = 1.2 V at each code, ranges in order 9 V then 6 V
linearize v(vout) v(vfb)
let equiv = vector(32)
let k = 0
while k < 32
  let index = (k + 1) * 400 - 10
  let equiv[k] = v(vout)[index] * 1.2 / v(vfb)[index]
  let k = k + 1
end

let err9 = (equiv[8] / 9 - 1) * 100
let err6 = (equiv[24] / 6 - 1) * 100
let step9 = (equiv[15] - equiv[0]) / (15 * equiv[8]) * 100
let step6 = (equiv[31] - equiv[16]) / (15 * equiv[24]) * 100
let ratio = step6 / step9
let span9_lo = (equiv[0] / equiv[8] - 1) * 100
let span9_hi = (equiv[15] / equiv[8] - 1) * 100
let span6_lo = (equiv[16] / equiv[24] - 1) * 100
let span6_hi = (equiv[31] / equiv[24] - 1) * 100

* smallest and largest single step over both ranges
let stepmin = 100
let stepmax = -100
let k = 1
while k < 32
  if k ne 16
    let s = (equiv[k] / equiv[k - 1] - 1) * 100
    if s < stepmin
      let stepmin = s
    end
    if s > stepmax
      let stepmax = s
    end
  end
  let k = k + 1
end

echo "err9_pct = $&err9"
echo "err6_pct = $&err6"
echo "step9_pct = $&step9"
echo "step6_pct = $&step6"
echo "step_ratio = $&ratio"
echo "span9_lo_pct = $&span9_lo"
echo "span9_hi_pct = $&span9_hi"
echo "span6_lo_pct = $&span6_lo"
echo "span6_hi_pct = $&span6_hi"
echo "step_min_pct = $&stepmin"
echo "step_max_pct = $&stepmax"
quit
.endc
.end
