BUDVIB boost converter
======================

BUDVIB makes the 9 V (or 6 V) bias of an off-chip varactor bank from a Li-ion cell, at loads of
10 uA to 100 uA, on SKY130. It is a boost converter in discontinuous conduction under
peak-current pulse-frequency control, with an external 47 uH inductor, Schottky diode and 470 nF
output capacitor.

Design
------

A pulse starts when VFB, the divided output, falls below VREF. The nfet_g5v0d10v5 power switch
(100 fingers of 20 um) then conducts until its current, read through a sense finger at 1:1000,
reaches the peak set by trim_peak (50 mA at code 8, 1.6 mA a code). A fixed off-time of about
2 us follows every pulse, longer than the longest demagnetisation of the inductor (1.34 us at
6 V, VIN 4.2 V and a peak 20% high), so in regulation the converter stays in discontinuous
conduction. In a start-up, while VOUT is still low, demagnetisation outlasts the off-time, and the
first pulses begin with current left in the inductor. In regulation each pulse then delivers
L·Ipk²/(2(VOUT+VD−VIN)) to the output, about 10 nC at 9 V and VIN 3.6 V, and the pulse rate
follows the load (about 10 kHz at 100 uA).

We built the loop without a latch. The gate is on while the off-time timer is ready, no reset is
asserted (trip, the on-time limit or a low enable) and either the comparator asks for a pulse or
the pulse has already started (held). The state lives on the timer ramps and on held's 2 pF,
which only the comparator's demand can set quickly, and the whole-IP runs agree pulse by pulse
with a rerun at reltol 1e-4 at every corner (``make reference``). An on-time limit of 1.9 us to
3.5 us over the supply, temperature and process ranges ends a pulse whose trip never comes, for
example when the bias current is lost.

The controller runs from VIN on g5v0d10v5 devices. The pin logic is at VCCD. en and trim_peak
cross into the VIN domain through level shifters that hold their outputs low while VCCD is
absent, and range and trim_vout drive the divider's switches directly, all of which sit below
0.12 V. While en is low the divider is open and draws no current. In shutdown the cell feeds
only leakage: the off power switch from LX (most of it, 81 nA at 85 C with the fast process) and
the vin pin. After a shutdown from 9 V the lower divider nodes sit a junction drop above VIN and
bleed what VOUT holds into VIN until VOUT falls to it; that current comes from the output
capacitor, not from the cell. The bias current (1 uA into ibias) sets the comparator, the sense amplifier and
the off-time, and bias_ok holds the converter off when it is lost.

The power switch and the sense amplifier are drawn in Magic (layout/), and every whole-IP figure
below was simulated on their extracted netlists with the other blocks as schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - Pin
     - Type
     - Range
     - Function
   * - vin
     - supply
     - 2.7 V to 4.2 V
     - Controller, gate driver, the VIN side of the level shifters and the n-well ring around the switch
   * - vccd
     - supply
     - 1.62 V to 1.98 V
     - Chip logic supply, feeds the level shifters' inputs and the divider's range inverter
   * - vss
     - ground
     - 0 V
     - Switch source, controller and substrate (the switch's p+ ring has its own tie to the pin)
   * - lx
     - inout
     - up to 10.5 V
     - Switch drain, to the inductor and the Schottky anode
   * - vout
     - input
     - 6 V or 9 V
     - Top of the on-chip divider, from the output capacitor
   * - vref
     - input
     - 1.2 V
     - Reference from outside the IP
   * - ibias
     - input
     - 1 uA into the pin
     - Bias current from outside the IP
   * - en
     - input
     - VCCD logic
     - High runs the converter
   * - range
     - input
     - VCCD logic
     - High selects 9 V, low 6 V
   * - trim_peak3..0
     - input
     - VCCD logic
     - Peak current, 50 mA at code 8, 1.6 mA a code
   * - trim_vout3..0
     - input
     - VCCD logic
     - Output voltage, nominal at code 8, about 0.67% a code, span -5% to +5%
   * - zcd
     - input
     - VCCD logic
     - Low selects the fixed off-time, high ends each off-time at the end of demagnetisation (zero-current detection); static in operation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VIN
     - 2.7 V
     - 3.6 V
     - 4.2 V
   * - VCCD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - VREF (behind 10 kohm and 100 pF)
     -
     - 1.2 V
     -
   * - IBIAS (behind 100 Mohm)
     -
     - 1 uA
     -
   * - Load at VOUT
     - 10 uA
     -
     - 100 uA

The three corners of every figure below are tt (3.6 V, 27 C, typical process and passives),
ss_cold (2.7 V, -40 C, slow process, high resistors and capacitors, VCCD 1.62 V) and ff_hot
(4.2 V, 85 C, fast process, low resistors and capacitors, VCCD 1.98 V).

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners and, where a row has them, its five mismatch
samples at each corner; typical is tt with no mismatch. Unless a line says otherwise the
conditions are 9 V range, 100 uA, nominal codes. "Transistors" means the extracted power switch
and sense amplifier (Magic, capacitance only) with every other block as a schematic. CI is the
``signoff run`` of the CI run of 0ac78f6; sim is ``signoff sim`` on the same sources.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 21

   * - Figure
     - Conditions
     - Min
     - Typ
     - Max
     - Source and run
   * - Output error before trim
     - 6 V and 9 V, 10 uA and 100 uA, 5 samples
     - -0.18%
     -
     - +0.97%
     - transistors, CI trim (limit ±6%)
   * - Output error after trim
     - same runs, code from the typical measurement
     - -0.32%
     -
     - +0.97%
     - transistors, CI trim (limit ±2%)
   * - Output error, nominal codes
     - no mismatch
     - -0.22%
     - +0.06%
     - +0.32%
     - transistors, CI converter
   * - Peak current after trim, against 50 mA
     - 5 samples
     - -4.0%
     -
     - +3.7%
     - transistors, CI peak (limit ±20%)
   * - Static trip current, code 8
     - sense_delay bench
     - 49.3 mA
     - 49.7 mA
     - 49.8 mA
     - transistors, model bench's block runs, CI
   * - Current-sense delay
     - first pulse after 100 us of idle
     - 21.9 ns
     - 22.5 ns
     - 24.3 ns
     - transistors, model bench's block runs, CI (limit 40 ns at ss_cold)
   * - Efficiency
     - VIN 3.6 V (typ), every corner
     - 78.6%
     - 86.9%
     - 86.9%
     - transistors, CI converter (limits 65% typ, 55%)
   * - Efficiency at 10 uA
     -
     - 32.9%
     - 59.1%
     - 62.9%
     - model, CI model (stretch 35%)
   * - Model against transistors
     - efficiency at 100 uA, model minus transistors
     - -1.24 points
     - -0.69 points
     - -0.26 points
     - CI model (limit ±3 points)
   * - Quiescent current (vin pin and IBIAS)
     - enabled, idle
     -
     - 12.1 uA
     -
     - transistors, CI quiescent (limit 40 uA)
   * - Shutdown current from the cell
     - en low, no load, VOUT settled near VIN
     - 3.4 nA
     - 7.1 nA
     - 82 nA
     - transistors, CI shutdown (limit 0.1 uA)
   * - Start-up to 90% of 9 V
     - from enable
     - 0.19 ms
     - 0.28 ms
     - 0.48 ms
     - transistors, CI converter (limit 1.5 ms)
   * - Start-up overshoot
     -
     - 0.12%
     - 0.12%
     - 0.23%
     - transistors, CI converter (limit 5%)
   * - Output ripple
     -
     - 18.8 mV
     - 23.0 mV
     - 26.3 mV
     - transistors, CI converter (stretch 50 mV at tt)
   * - Pulse rate
     -
     - 9.8 kHz
     - 9.8 kHz
     - 11.8 kHz
     - transistors, CI converter
   * - LX peak
     - start-up and regulation
     - 9.36 V
     - 9.46 V
     - 9.58 V
     - transistors, CI converter (limit 10.5 V)
   * - LX lowest
     - ring after demagnetisation, start-up and regulation
     - -0.66 V
     - -0.46 V
     - -0.00 V
     - transistors, CI converter (ss_cold lowest, ff_hot highest)
   * - Off-time
     -
     - 1.98 us
     - 2.18 us
     - 2.35 us
     - transistors, CI off_time (limit 1.6 us)
   * - On-time limit
     - limit_timer bench
     - 2.08 us
     - 2.63 us
     - 3.16 us
     - transistors, CI limit_timer (limits 1.3 us to 6 us)
   * - Switch on-resistance
     - gate at VIN, 50 mA
     - 1.29 ohm
     - 1.29 ohm
     - 1.36 ohm
     - extracted, CI power_switch (limit 1.5 ohm)
   * - Sense ratio
     - both drains at 50 mV
     - 1013
     - 1024
     - 1031
     - extracted, CI power_switch (900 to 1100)
   * - First pulse after enable
     - VIN 4.2 V, VCCD 1.62 V, ss_cold
     -
     -
     - 5.5 us
     - transistors, CI start (limit 10 us)
   * - bias_ok threshold
     - ibias falling from 1 uA to zero in 40 us; a slower fall trips at a higher current
     - 0.36 uA
     - 0.38 uA
     - 0.44 uA
     - schematic, CI bias (0.2 uA to 0.7 uA)
   * - Comparator hysteresis at VFB
     -
     - 0.70 mV
     - 1.14 mV
     - 1.65 mV
     - schematic, CI comparator (tt), model bench's block runs (others)

The trip current of a first pulse after idle is about 51 mA at every corner (the static trip plus
the sense delay at VIN/L), and the peak search's mean error holds it within the limits above after
trim. The sense delay's largest figure at a crossing of the ranges was 24.8 ns (ff, 4.2 V, 85 C,
high passives, sim on 482b777), and the off-time monoflop there draws
3.1 nA once done (sim on 3ff80d8),
against the 20 nA that its row sets at tt.

Trim procedure
--------------

Each code is picked from one measurement at typical conditions (VIN 3.6 V, 27 C, 9 V range,
100 uA) with both codes at 8:

- trim_vout: the output error e in percent gives code 8 - round(e / 0.67), held to 0 to 15.
- trim_peak: the mean error of the peak inductor current against 50 mA, e in percent, gives code
  8 - round(e / 3.125), held to 0 to 15.

trim_peak leaves the output where it was, and trim_vout the peak current. The searches of the
trim and peak benches (tools/trim.py) follow this procedure on every mismatch sample and then
measure the part at its corner with the codes it picked.

Board parts
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Value simulated
   * - Inductor
     - 47 uH, 1.5 ohm DCR, 10.4 kohm across (Q of 30 at 1 MHz)
   * - Rectifier
     - BAT54-class 30 V small-signal Schottky (VF at most 400 mV at 10 mA), with its reverse
       current, about 0.5 uA at 27 C and 21 uA at 85 C at 9 V
   * - Output capacitor
     - 470 nF, 20 mohm
   * - Cell
     - VIN behind 0.1 ohm, with 10 uF at the IP
   * - VREF and IBIAS sources
     - 1.2 V behind 10 kohm and 100 pF, 1 uA with 100 Mohm across
   * - Bond and pad
     - 50 mohm and 1 pF at every pin

The Schottky's reverse current at 85 C is twice the lightest load, so at 10 uA and 85 C most of
the converter's output goes back through the diode. A diode with lower leakage (or a higher
barrier) raises the light-load efficiency at high temperature directly.

Limits that are not protected
-----------------------------

- An open vout connection. The divider then reads no output, the switch pulses at its off-time,
  and LX passes 10.5 V 160 us after enable (dr8_open_vout in ``make review`` on 51e6ac6,
  transistors, tt, 100 uA from 9 V). This release has no overvoltage detector, so the vout connection must be made.
- trim_vout on a part whose untrimmed output is high. The highest code that keeps LX under
  10.5 V on a part at the untrimmed limit (+6%) is 14, an estimate from the design review's run
  of code 15 at ss_cold (dr8_trim_high in ``make review`` on 51e6ac6, transistors): its highest
  sample regulated 5.49% high and peaked LX at 10.04 V, 0.55 V above VOUT. With that margin a part at +6% reaches LX 10.5 V at
  6.4 codes above 8, and code 14 leaves it at about 10.47 V. The trim procedure never picks a
  high code for a high part, because it trims every part toward its setpoint.
- Light load at high temperature. See the Schottky above.

Curves
------

.. image:: efficiency.png

Efficiency at 9 V against load: the model at each corner with its parameters from the block runs,
and the transistor transient of the model bench at 100 uA (``make model-sweep`` on the sources of
3ea6245).

.. image:: startup.png

Start-up of VOUT from enable at 9 V and 100 uA at the three corners (transistors, converter
bench, CI run of 3ea6245).

.. image:: pulse.png

One switching pulse at tt in regulation: gate, LX and inductor current (transistors, converter
bench, CI run of 3ea6245).

.. image:: trip_codes.png

Static trip current against trim_peak code at tt, 1.62 mA a code (transistors, sense_delay
bench, ``make trip-codes`` on the sources of 3ea6245).

.. image:: divider_codes.png

Output against trim_vout code in both ranges at tt (schematic, divider bench, ``make
divider-codes`` on the sources of 3ea6245).

.. image:: load_step.png

Load steps between 10 uA and 100 uA in the model at tt (``make model-sweep`` on the sources of
3ea6245). A transistor run of the same step at tt (benches/load_step.spice) fell to 8.993 V after
the step, 0.08% of 9 V below the model's lowest point, and its pulse rates before and after were
within 0.3% of the model's.

.. image:: power_switch_layout.png

.. image:: sense_amp_layout.png

The drawn power switch (109.3 um by 42.3 um) and sense amplifier (250.8 um by 98.5 um).
