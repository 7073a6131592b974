BUDVIB zcd regulation: whole IP and board in the zero-current mode, started just above regulation

.include $ROOT/build/netlist/budvib.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=1u start_pct=0.3 vout_start={vset*(1 + start_pct/100)}
.param zcd_mode=1

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* 0.3% above the setpoint by default, so the first pulse starts at the comparator's threshold.
* A start below the setpoint gives a burst, where each off-time ends at the detector.
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* conditions for the measures
vprm_vset prm_vset 0 {vset}
vprm_iload prm_iload 0 {iload}
vprm_start prm_start 0 {start_pct}

* The step is held to 0.1 us through the idle, a tenth of the cell's RC. The efficiency read
* 86.99% at 5 us, 86.36% at 0.5 us and 86.25% at 0.1 us on the same circuit at tt, and at 5 us it
* moved by 0.14 point with a change of the time points alone.
.tran 20n 0.7m 0 0.1u
.save v(xboard.vout_cap) v(xboard.vout_b) v(lx) v(xdut.gate) v(xboard.cell) i(v.xboard.vcell)
+ v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd) i(l.xboard.lmain) v(prm_vset) v(prm_iload)
+ v(xdut.zero) v(xdut.ready) v(prm_start)
.control
run
let vin = v(xboard.cell)[0]
let half = vin / 2
let conducts = vin / 5
let vset_v = v(prm_vset)[0]
let iload_v = v(prm_iload)[0]
let cout = 470e-9
let ibias = 1e-6

* GATE PULSES
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"

* OFF-TIMES ENDED BY THE DETECTOR
let zero_high = v(xdut.zero) gt half
let zero_rises = floor(0.5 + mean(zero_high[1,gate_points-1] gt zero_high[0,gate_points-2])*(gate_points-1))
echo "zero_rises = $&zero_rises"

* TURN-ON CURRENT, PEAK AND OFF-TIME OF EACH PULSE
* The turn-on current is read as the gate passes a fifth of VIN, about the switch's threshold.
let ion_high = -1
let ion_low = 1
let ipk_sum = 0
let toff_low = 1
let burst_gap = 15e-6
let periods = -1
let k = 1
while k <= gate_pulses
  meas tran t_on when v(xdut.gate)=$&half rise=$&k
  meas tran t_off when v(xdut.gate)=$&half fall=$&k
  let t_back = t_on - 20e-9
  meas tran t_conduct when v(xdut.gate)=$&conducts rise=1 from=$&t_back
  meas tran i_on find i(l.xboard.lmain) at=$&t_conduct
  let t_peak_end = t_off + 50e-9
  meas tran i_peak max i(l.xboard.lmain) from=$&t_on to=$&t_peak_end
  let ipk_sum = ipk_sum + i_peak
  if i_on > ion_high
    let ion_high = i_on
  end
  if i_on < ion_low
    let ion_low = i_on
  end
  let starts_period = 1
  if k > 1
    let toff = t_on - t_off_last
    if toff < toff_low
      let toff_low = toff
    end
    if toff < burst_gap
      let starts_period = 0
    end
  end
  if starts_period
    if periods < 0
      let t_first = t_on
    end
    let t_last = t_on
    let periods = periods + 1
  end
  let t_off_last = t_off
  let k = k + 1
end
let ipk = ipk_sum / gate_pulses
let ipk_ma = 1e3 * ipk
let ion_max_ma = 1e3 * ion_high
* + 0 turns the product's -0 into 0 when every turn-on current is negative
let ion_pos_ma = 1e3 * (ion_high gt 0) * ion_high + 0
let ion_pos_pct = 100 * (ion_high gt 0) * ion_high / ipk + 0
let ion_min_ma = 1e3 * ion_low
let toff_min_us = 1e6 * toff_low
echo "ipk_ma = $&ipk_ma"
echo "ion_max_ma = $&ion_max_ma"
echo "ion_min_ma = $&ion_min_ma"
echo "ion_pos_ma = $&ion_pos_ma"
echo "ion_pos_pct = $&ion_pos_pct"
echo "toff_min_us = $&toff_min_us"

* OUTPUT AND EFFICIENCY OVER THE WHOLE PERIODS
* A period starts at a turn-on after an off-time of over 15 us, so a double pulse stays inside
* its period.
meas tran vout_avg avg v(xboard.vout_b) from=$&t_first to=$&t_last
let vout_err_pct = 100 * (vout_avg - vset_v) / vset_v
echo "vout_err_pct = $&vout_err_pct"
let p_in = -v(xboard.cell)*i(v.xboard.vcell) + ibias*v(xboard.ibias_b) - v(xboard.vccd_b)*i(v.xboard.vvccd)
meas tran e_in integ p_in from=$&t_first to=$&t_last
meas tran vout_int integ v(xboard.vout_b) from=$&t_first to=$&t_last
meas tran vcap_first find v(xboard.vout_cap) at=$&t_first
meas tran vcap_last find v(xboard.vout_cap) at=$&t_last
let e_out = iload_v*vout_int + 0.5*cout*(vcap_last^2 - vcap_first^2)
let eff_pct = 100 * e_out / e_in
echo "eff_pct = $&eff_pct"
let period_hz = periods / (t_last - t_first)
echo "periods = $&periods"
echo "period_hz = $&period_hz"

* HIGHEST LX
meas tran lx_max_v max v(lx)
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
