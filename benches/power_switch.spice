BUDVIB power switch: on-resistance, sense ratio and model bins

* GATE AND RINGS AT VIN
vgate gate 0 {vdd}
vvin vin 0 {vdd}

* ON-RESISTANCE
* 50 mA into lx. The sense drain follows lx through a buffer, so its current stays out of the
* measurement.
ilx 0 lx 50m
xron lx sns gate 0 vin power_switch
ebuf sns 0 lx 0 1

* SENSE RATIO, both drains held at 50 mV
vdrain drain 0 50m
vsense sense 0 50m
xratio drain sense gate 0 vin power_switch

* MODEL BINS
* One power finger (W 20) and one sense finger (W 2) as schematic devices at the same bias as
* the ratio. Their current densities come from different bins of the model.
vbin20 drain20 0 50m
vbin2 drain2 0 50m
xbin20 drain20 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.65 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbin2 drain2 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.65 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(lx) i(vdrain) i(vsense) i(vbin20) i(vbin2)
.control
op
let ron_ohm = v(lx)/50m
let i_switch = -i(vdrain)
let i_sense = -i(vsense)
let bin_ratio = (i(vbin20)/20)/(i(vbin2)/2)
echo "bin_ratio = $&bin_ratio"
if i_sense > 0
  let ratio = i_switch/i_sense
  echo "ron_ohm = $&ron_ohm"
  echo "sense_ratio = $&ratio"
else
  echo "sense finger carries no current"
end
.endc
.end
