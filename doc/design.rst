Design notes
============

The control holds no latch. The gate is on while the off-time timer is ready, no reset is
asserted (trip, the on-time limit, or a low enable), and either the comparator asks for a pulse
or the pulse has already started (held). A reset empties the off-time ramp within a nanosecond,
so ready falls at once and stays low for the whole off-time, and each timer's done is a function
of its ramp voltage. held is set within a few ns through on and demand together, kept by a keeper
that needs over 1 us to act on its 2 pF, and emptied while ready is low. The state of the loop
therefore lives on capacitors that charge at a known rate, and no simulator time step can set
held without demand. The design failures (doc/failures.rst) tell how the first cut's set-reset
latch, and later a fast held, were flipped by time steps.

Zero-current mode
-----------------

The zcd pin selects a second mode beside the fixed off-time. With zcd high the detector ends the
off-time when LX leaves VOUT+VD and falls toward VIN, which marks the end of demagnetisation, and
the next pulse may start at once rather than at the first LX valley. The ring is only about
60 ns a half period, and the inductor current turns positive just after the valley, so a valley
search would need a second comparator with a few ns of margin to save about C·VIN²/2 (0.1 nJ
against 60 nJ a pulse). The monoflop stays as the longest off-time, so a missed detection cannot
stop the converter. With zcd low the detector's gate is grounded and its mark held empty, so the
fixed mode sees 0.56 fF more on LX and no current. This is a first cut: the parts still to build
are listed in signoff/pending under zcd_.

Blocks
------

Each leaf block is a hand-written SPICE subcircuit in blocks/, with a symbol in xschem/. The top
level is the xschem schematic xschem/budvib.sch, kept and edited as an xschem file and netlisted
by tools/netlist_top.sh into build/netlist/budvib.spice (not committed). The IP ground is vss in
every block, symbol, schematic and bench, because ngspice makes a node named gnd its global
ground even as a subcircuit port.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Content
   * - power_switch
     - lx sns gate vss vin
     - 100 fingers of W 20 L 0.65 (two instances of 1000 um, the model's width limit), a W 2 sense finger in the row between dummy gates, a p+ ring to vss and an n-well ring to vin
   * - sense_amp
     - vin vss lx sns gate en ib trim3..0 trip armed
     - Isolation pair, common-gate pair of W 72 L 3, reference diode of four units on 6.25 uA, two trimmed legs of 1.5625 uA units (W 2.5 L 7.5, m with mult), charge dummies on the leg bias, diode current detector, low-threshold and hysteretic inverters, 60 ns blanking (armed)
   * - comparator
     - vin vss inp inn ib en out
     - NMOS pair with cascodes, clamped first stage, steered hysteresis, output stage
   * - monoflop
     - vin vss run ib vref done
     - Off-time timer: MIM ramp on a mirror of ib, emptied within 1 ns while run is low; done is the ramp above vref (comparator) and above an empty threshold; the ramp is held at VIN once full, with no current
   * - limit_timer
     - vin vss gate ib limit
     - On-time limit: MIM ramp held at VIN while the gate is low and discharged through the res_xhigh_po resistor on ib while it is high, threshold near 0.4 VIN and two inverters to limit; 11 transistors, no latch
   * - gate_driver
     - vin vss in gate
     - Four inverters with a taper of 4
   * - divider
     - vout vin vccd vss en range trim3..0 vfb
     - 9 Mohm res_xhigh_po string, one binary res_high_po trim ladder for each range with its switches on the VCCD pins, the 9 V ladder at the ground end of both ranges, an en switch that opens the string in shutdown, off-transistor clamps on the res_xhigh_po nodes
   * - control
     - vin vss en demand trip ready limit zero on run_off
     - Static CMOS without a latch: run_off is no trip, limit or low en; on is (ready or zero), run_off and (demand or held), held set by on and demand, kept by on through a slow keeper, emptied while ready and zero are low
   * - zcd
     - vin vss lx mode en run done zero
     - Zero-current detector: a small drain-extended NMOS on lx, gated at VIN while armed, pulls its source below a high-threshold inverter once LX falls about 1.3 V below VIN; blanking by a res_xhigh_po and MIM RC after each reset; zero held on a capacitor without a latch, emptied at a reset, at done or with mode low
   * - bias
     - vin vss ibias en ib_cmp ib_sns ib_off bias_ok
     - NMOS diode, strong-inversion mirrors, bias_ok current comparison
   * - level_shifter
     - vccd vin vss a y
     - Cross-coupled shifter whose output is held low while VCCD is absent (en and trim_peak3..0)

The design departs from the architecture's block table in these places:
- The control is not a set-reset latch. The latch was flipped by retried simulator time steps
  even with level-held set and reset, so the state now lives on the timer ramps and on held.
  The on-time limit timer runs from the switch gate, and the off-time timer from run_off.
- The divider has vin, vccd and en ports. VCCD drives its trim and range switches straight from
  the pins, which sit below 0.12 V, so five level shifters are saved, and with VCCD absent the
  pins read as code 0 in the 6 V range. en (the VIN-domain enable) opens the string at its ground
  end, so the divider draws no current in shutdown. vin feeds the clamps of the tap. Its trim
  ladders are res_high_po, whose kit model is linear, because short res_xhigh_po segments led
  ngspice to false solutions.
- The power switch is two instances of 1000 um because the kit's nfet_g5v0d10v5 model has no bin
  above 1010 um. It is drawn at L 0.65, because at L 0.5 its leakage from LX at 85 C with the
  fast process took the shutdown current past 0.1 uA. Ron is 1.29 ohm to 1.36 ohm (schematic and
  extracted alike, signoff run of signoff/power_switch.toml).
- ib_sns is 6.25 uA, four units of the sense amplifier's trip legs, into a reference diode of
  four units. One unit took 8 us to settle the legs' bias after enable, longer than the first
  off-time, so the first pulse ended with blanking. It costs 4.7 uA of quiescent current.

doc/design_review.rst holds the review table, and doc/failures.rst the design failures met so
far with their causes and fixes.

Model
-----

model/budvib.sv is a real-number SystemVerilog model of the converter on its board, built by
Verilator (``make model``). It integrates the inductor current and the output capacitor with a
variable step (1 ns while the switch conducts or the inductor demagnetises), and takes the
switch as Ron, the Schottky as its fitted forward law and its reverse current (the saturation
current plus the model's shunt), the divider as a load, the comparator as VREF over the divider
ratio with its hysteresis, the trip as the static trip current plus the sense delay, the off-time
and the on-time limit, and the IP's own supply as a quiescent current, a charge a pulse and the
VCCD and IBIAS power. LX is charged through the cell at turn-off, and the ring gives that charge
less clx·VIN back to the cell at the end of demagnetisation. The switch turns off the sense delay
and the control's and gate driver's delay (tgate) after the trip. It prints efficiency over whole
pulse periods, as the transistor benches measure it, with the mean output, ripple, pulse rate and
peak current. model/budvib_tb.sv checks the model against the pulse charge
L·Ipk²/(2(VOUT+VD−VIN)), the pulse rate, the regulated output, a load step, the off-time and the
on-time limit, and against an energy balance rebuilt from the parameters alone (load, Ron, DCR,
diode, LX, divider, reverse current, iq, charge a pulse, VCCD and IBIAS power). pytest runs it on a
typical and a hot parameter set, with and without the three deliberate test bugs in
tests/faults/model_*.patch (peak doubled, off-time swapped with the on-time limit, the charge a
pulse left out of the input energy), each of which must fail it. tools/model_params.py stops on a
parameter outside its plausible range (ron, ipk, tsense, tgate, clx, iq).

The model bench (``model`` in signoff/budvib.toml, tools/model_bench.py) takes the model's
parameters at its corner from block runs (tools/model_params.py) and compares the model with a
whole-IP transient in regulation at 9 V and 100 uA, started just below the setpoint.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - ron
     - power_switch bench, Ron at 50 mA
   * - ipk, tsense
     - sense_delay bench, static trip at code 8 and delay of a pulse after 100 us of idle
   * - toff, tgate
     - off_time bench, whole IP (tgate from trip to the gate's fall)
   * - tonmax
     - limit_timer bench, the on-time limit
   * - iq, p_aux
     - quiescent bench, vin pin current, and VCCD and IBIAS power
   * - qpulse
     - off_time bench, vin pin charge a pulse beyond iq
   * - clx
     - lx_cap bench, LX swept from VIN to 9 V with the switch off
   * - d_is, d_n, d_rs, d_ileak
     - schottky_forward bench (fit of 13 points), schottky bench (reverse current at the range's own voltage)
   * - ratio, vhyst, rdiv
     - divider bench at code 8, comparator bench

``make model-sweep`` runs the model bench at each corner, the model over load (1 uA to 300 uA)
and through load steps between 10 uA and 100 uA, and one load step of the whole IP at tt
(benches/load_step.spice) against the model. ``make plots`` draws the datasheet's curves and the
drawn cells into doc/ from those runs and from a run folder of the converter bench.
