BUDVIB power switch: on-resistance and sense ratio

* GATE AT VIN
vgate gate 0 {vdd}

* ON-RESISTANCE
* 50 mA into lx. The sense drain follows lx through a buffer, so its current stays out of the
* measurement.
ilx 0 lx 50m
xron lx sns gate 0 power_switch
ebuf sns 0 lx 0 1

* SENSE RATIO, both drains held at 50 mV
vdrain drain 0 50m
vsense sense 0 50m
xratio drain sense gate 0 power_switch

.save v(lx) i(vdrain) i(vsense)
.control
op
let ron_ohm = v(lx)/50m
let i_switch = -i(vdrain)
let i_sense = -i(vsense)
if i_sense > 0
  let ratio = i_switch/i_sense
  echo "ron_ohm = $&ron_ohm"
  echo "sense_ratio = $&ratio"
else
  echo "sense finger carries no current"
end
.endc
.end
