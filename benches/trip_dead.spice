BUDVIB with the trip dead: every pulse ended by the on-time limit, ibias present

* The top comes from make's review copy of the netlist, in which the control's trip input is tied
* to vss. The sense amplifier still runs and loads its own output, but no trip reaches the control.
.include $ROOT/build/netlist/budvib_trip_dead.spice
.include $ROOT/benches/board.spice
.param vset=9 iload=100u code_peak=8 code_vout=8 t_en=2u vout_start=8.95

xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib

* About 0.5% below the setpoint at code 8, so the first pulse starts at once. At code 14 the
* start lies about 4.5% low, and the run opens with limited pulses back to back.
.ic v(xboard.vout_cap)={vout_start}
.include $ROOT/benches/divider_start.spice

* several limited pulses at the slowest pulse rate, ff_hot, where each one lifts VOUT most
* The step is held to 100 ns, because a 2 us step across a gate rise let Gear integrate the timer
* ramp too slowly, and one pulse at tt ran 15 mA past the others. Steps of 250 ns and 100 ns agree
* within 0.1 mA.
.tran 20n 8m 0 100n
.save v(xboard.cell) v(xdut.gate) v(xdut.limit) v(lx) v(xboard.vout_b) i(l.xboard.lmain)
.control
run
let half = v(xboard.cell)[0]/2
let t_end = time[length(time) - 1]

* GATE PULSES
let gate_high = v(xdut.gate) gt half
let gate_points = length(gate_high)
let gate_pulses = floor(0.5 + mean(gate_high[1,gate_points-1] gt gate_high[0,gate_points-2])*(gate_points-1))
echo "gate_pulses = $&gate_pulses"

* LIMITED PULSES
* A pulse counts as limited when limit passes VIN/2 within 30 ns of its gate fall. The window
* reaches past the fall, because limit and gate often switch within one time step, and the
* interpolated fall can then come before the sample where limit is high. An off-time runs to
* the next gate rise, or to the end of the run after the last pulse.
let limited_pulses = 0
let il_limit_max = 0
let off_min = t_end
let k = 1
while k <= gate_pulses
  let t_fall = -1
  meas tran t_fall when v(xdut.gate)=$&half fall=$&k
  if t_fall > 0
    let t_before = t_fall - 30n
    let t_after = t_fall + 30n
    meas tran limit_high max v(xdut.limit) from=$&t_before to=$&t_after
    if limit_high > half
      let limited_pulses = limited_pulses + 1
      meas tran il_fall find i(l.xboard.lmain) at=$&t_fall
      if il_fall > il_limit_max
        let il_limit_max = il_fall
      end
      let t_next = t_end
      if k < gate_pulses
        let next = k + 1
        meas tran t_next when v(xdut.gate)=$&half rise=$&next
      end
      let off_time = t_next - t_fall
      if off_time < off_min
        let off_min = off_time
      end
    end
  end
  let k = k + 1
end
echo "limited_pulses = $&limited_pulses"

* FIGURES
meas tran lx_max max v(lx)
meas tran vout_max max v(xboard.vout_b)
let il_limit_ma = il_limit_max*1e3
let off_min_us = off_min*1e6
let lx_max_v = lx_max
let vout_max_v = vout_max
if limited_pulses > 0
  echo "il_limit_ma = $&il_limit_ma"
  echo "off_min_us = $&off_min_us"
else
  echo "trip_dead: no pulse ended by the limit, so no il_limit_ma or off_min_us"
end
echo "lx_max_v = $&lx_max_v"
echo "vout_max_v = $&vout_max_v"
let divider_start_max_v = v(divider_max)[0]
echo "divider_start_max_v = $&divider_start_max_v"
.endc
.end
