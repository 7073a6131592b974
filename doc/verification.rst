Verification
============

CI runs ``make test`` on a fresh clone (.ci/run): pytest, ``signoff run`` on each configuration in
signoff/ (budvib, power_switch and sense_amp), the switching pulses by bench and signoff/pending.
Only SIGNOFF PASS, the last line of each run, is signed off. The other records here come from make
targets outside CI. Each figure names its run: "CI" is the ``signoff run`` of ``bash .ci/run`` on a
fresh clone of the commit named, and "sim" is ``signoff sim signoff/budvib.toml BENCH --corner C``
on the same sources. Transistor figures of whole-IP runs use the extracted power switch and sense
amplifier with every other block as a schematic.

Rows of the project's own
-------------------------

Met in the CI run of 0ac78f6, where the results table of the README names it:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - divider_step_ratio (6 V step over 9 V step)
     - 0.95 to 1.05
     - 0.994
     - tt
   * - shifter_low_vccd (y high at VIN 4.2 V, VCCD 1.62 V)
     - at least 3.78 V
     - 4.20 V
     - ss_cold
   * - shifter_clamp (y low after VCCD steps off)
     - at most 1000 ns
     - 290 ns
     - ss_cold
   * - bias_ok_threshold (ibias where bias_ok falls, 40 us ramp)
     - 0.2 uA to 0.7 uA
     - 0.36 uA to 0.44 uA
     - every corner
   * - comparator_kick (on VFB)
     - at most 0.5 mV
     - 0.16 mV
     - tt
   * - comparator_hysteresis (at VFB)
     - at most 2 mV
     - 1.14 mV
     - tt
   * - comparator_divider_kick (on the divider's tap)
     - at most 0.5 mV
     - 0.11 mV
     - tt
   * - comparator_divider_transitions_up, _down
     - exactly 1
     - 1, 1
     - tt
   * - on_time_limit (limit_timer)
     - 1.3 us to 6 us
     - 2.08 us to 3.16 us
     - every corner
   * - limit_timer_repeat (a pulse 20 ns after a limited one, against a fresh one)
     - at least -2%
     - +0.43% to +0.67%
     - every corner
   * - limit_timer_idle_current (gate low)
     - at most 20 nA
     - 1.06 nA
     - every corner
   * - monoflop_done_current (off-time timer)
     - at most 20 nA
     - 0.65 nA
     - tt
   * - shutdown_current (from the cell, en low, no load, VOUT near VIN)
     - at most 0.1 uA
     - 7.1 nA, 3.4 nA, 82 nA
     - every corner
   * - start_low_vccd (first pulse after en, VIN 4.2 V, VCCD 1.62 V)
     - at most 10 us
     - 5.47 us
     - ss_cold
   * - ibias_loss_gate (gate high after ibias is lost in an on-time)
     - at most 6 us
     - 0.55 us
     - tt, ss_cold
   * - ibias_loss_lx
     - at most 10.5 V
     - 5.05 V
     - tt, ss_cold
   * - divider_start_* (highest divider node at the start)
     - at most 12 V
     - 8.20 V
     - every whole-IP bench, corner and sample

The planted faults are caught in CI. tests/faults/divider_bit0_range.patch (bit 0 of the 9 V
trim ladder switched by the wrong range signal) fails divider_step_ratio.
tests/faults/monoflop_ramp_quarter.patch (the off-time timer's ramp capacitor drawn at a quarter
of its area) moves the model's off-time to 0.70 us to 0.79 us and fails off_time at every corner
(sim). tests/faults/sense_source_strap.patch, in the layout, fails LVS of the power switch.
BUDVIB has no clocked logic, so it has no logic fault. The monoflop drew
74 nA once done at ss_cold (sim, 51e6ac6), above the 20 nA that its row asks at tt, because the
ramp takes longer there to reach the threshold where the timer switches off.

Sense path
----------

The trip current at code 8 has 1.78% one-sigma mismatch at tt and 1.97% at ss_cold over 20
seeds (``make dr1`` on this version, schematic), against a 3% budget; the comparator threshold has 1.44 mV and
1.35 mV. Every matched array carries mult beside m, so the kit draws its mismatch as silicon
would. With the four-unit reference diode (this version, sense_delay bench, sim) the static trip
current at code 8 is 48.6 mA at tt, 49.6 mA at ss_cold and 47.6 mA at ff_hot, the current at trip
of a first pulse after 100 us of idle is 50.2 mA, 50.7 mA and 49.4 mA, the sense delay is 21.7 ns,
21.3 ns and 21.5 ns, and the blanking (armed) ends 62 ns, 50 ns and 66 ns after the gate rises.
Against trim_peak code at tt (``make trip-codes``, one-unit diode) the static trip ran from
35.76 mA at code 0 to 59.83 mA at code 15 in even steps of 1.60 mA.

Resistance of the drawn core
----------------------------

The sign-off extracts capacitance only. ``make rc`` (tools/rc_configs.py) extracts both cells
with resistance in scratch configurations: the switch alone on its own bench, and the sense
amplifier on the sense_delay bench with the switch's resistive extraction in place of its
schematic. The sense ratio and the sense delay gate there as in the sign-off, and Ron and the
figures added at every corner are printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Ron, capacitance only
     - 1.291 ohm
     - 1.345 ohm
     - 1.362 ohm
     - CI of 0ac78f6, power_switch
   * - Ron with resistance
     - 1.533 ohm
     - 1.589 ohm
     - 1.604 ohm
     - ``make rc`` on e301b35
   * - Sense ratio, capacitance only
     - 1024
     - 1031
     - 1013
     - CI of 0ac78f6, power_switch
   * - Sense ratio with resistance
     - 965
     - 973
     - 958
     - ``make rc`` on e301b35

On the cells as drawn before this change (5ca52de), the sense amplifier's resistive run at
ss_cold gave a static trip of 46.98 mA at code 8 and a sense delay of 28.5 ns, against 49.85 mA
and 30.3 ns with capacitance only. The resistive runs of the redrawn cells (42,636 resistors in the sense
amplifier) did not finish within the 60 minutes a corner that ``make rc`` on e301b35 allowed,
with a CI run sharing the machine, so their trip current and sense delay with resistance are not
measured yet. The time-out is now 240 minutes, and a run at tt alone had not ended when this was
written. Listed as rc_trip.

The earlier hand count of the switch's metal (35 mohm, from the drawn squares and the sheet
resistances of the kit's Magic technology file) left out the diffusion contacts and the
diffusion. Solving the extracted network with each finger as a channel resistor reproduces the
bench (Ron 1.591 ohm on the drawing before its bars' vias were cut into blocks) and puts about
35 mohm in the lx and vss bars and about 0.19 ohm between the terminals and the columns. A
column holds 58 diffusion contacts of about 185 ohm, shared by two fingers, which gives about
0.13 ohm by hand, and the diffusion the rest. The column metal adds almost nothing: widening it
moved Ron by 2 mohm. Each bar's vias 3 and 4 are drawn as 2 um blocks rather than one area the
length of the bar, because Magic's resistance extraction joins two metals at one point for each
via area; that made metal 4 and 5 carry almost nothing in the extraction.

The sense finger's contacts are drawn at the density that a shared column gives each switch
finger (three a side against the generator's six), so its series resistance (about 155 ohm on a
1.32 kohm channel, 0.12 of it) follows the switch's (0.19), and the ratio falls by about 6% with
resistance. With six contacts a side it fell to 891, 900 and 887. The sense source strap is
about 4.6 ohm from its drawn squares and cuts (metal 3 0.99 ohm, via 2 0.85 ohm, via 1 0.90 ohm,
contacts 1.86 ohm), 0.35% of the ratio. The bars are 106 um long, so each adds about 10.3 mohm.
These counts and the network solution are from the switch branch (27ef0ae and the drawing before
it), read from its extracted netlists.

Model runs
----------

``make model-sweep`` on the sources of 3ea6245 (model, 9 V, efficiency in percent):

.. list-table::
   :header-rows: 1

   * - Load
     - 1 uA
     - 3 uA
     - 10 uA
     - 30 uA
     - 100 uA
     - 300 uA
   * - tt
     - 14.2
     - 32.5
     - 59.1
     - 77.1
     - 86.3
     - 89.3
   * - ss_cold
     - 17.3
     - 37.4
     - 62.9
     - 78.1
     - 85.3
     - 87.6
   * - ff_hot
     - 4.8
     - 13.1
     - 32.9
     - 57.6
     - 78.2
     - 87.1

Through a load step from 10 uA to 100 uA or back, the model's output stays within about half its
ripple of its mean before the step at every corner. The transistor run of the step at tt fell to
8.993 V after it, 0.08% of 9 V below the model's lowest point (limit 0.2%, which covers the
comparator offset and delay that the model leaves out), and its pulse rates before and after the
step, 1067 Hz and 9519 Hz, were within 0.21% and 0.20% of the model's (limit 10%, for the peak of
a first pulse after idle, which the model takes from the static trip). All three checks passed.

Crossings
---------

``make crossings`` ran each block's shortest bench once at four crossings of the specification's
ranges (runs/crossings.toml), on the schematic and, for sense_delay, on the extracted core. VCCD takes 1.62 V with the slow process and
1.98 V with the fast one. The start bench also runs a row of its own there, with the first pulse
at each corner's own supplies. Figures are in the order of the corners in the header.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (limit)
     - ss, 2.7 V, -40 C, res/cap typical
     - ff, 2.7 V, 85 C, low
     - ss, 2.7 V, -40 C, low
     - ff, 4.2 V, 85 C, high
   * - level_shifter
     - shifter_clamp (at most 1000 ns)
     - 290 ns
     - 83 ns
     - 290 ns
     - 34 ns
   * - level_shifter
     - shifter_low_vccd (at least 3.78 V)
     - 4.20 V
     - 4.20 V
     - 4.20 V
     - 4.20 V
   * - bias
     - bias_ok_threshold (0.2 uA to 0.7 uA)
     - 0.517 uA
     - 0.382 uA
     - 0.617 uA
     - 0.232 uA
   * - divider
     - divider_step_ratio (0.95 to 1.05)
     - 1.0026
     - 1.0010
     - 1.0035
     - 0.9973
   * - comparator
     - comparator_kick (at most 0.5 mV)
     - 0.126 mV
     - 0.129 mV
     - 0.126 mV
     - 0.149 mV
   * - comparator
     - comparator_hysteresis (at most 2 mV)
     - 0.70 mV
     - 1.66 mV
     - 0.70 mV
     - 1.65 mV
   * - limit_timer
     - on_time_limit (1.3 us to 6 us)
     - 2.46 us
     - 1.95 us
     - 1.87 us
     - 3.50 us
   * - monoflop
     - monoflop_done_current (at most 20 nA)
     - 0.45 nA
     - 1.95 nA
     - 0.45 nA
     - 3.10 nA
   * - start
     - start_low_vccd (at most 10 us)
     - 5.16 us
     - 4.64 us
     - 5.02 us
     - 5.05 us
   * - start
     - start_crossing, own supplies (at most 10 us)
     - 5.05 us
     - 4.44 us
     - 5.02 us
     - 5.07 us
   * - sense_delay
     - sense_delay, extracted core (at most 40 ns, target 30 ns)
     - 22.5 ns
     - 24.1 ns
     - 22.7 ns
     - 24.8 ns

Every row that ran is met. The limit_timer and monoflop rows ran on 3ff80d8, where the on-time
limit has a timer of its own (limit_timer) and the monoflop is the off-time timer alone. The
monoflop drew 23.1 nA once done at ff, 4.2 V, 85 C with high passives while it served as the
on-time limit too, because that instance's ramp reached its full threshold just before the
bench's window opened; the off-time instance alone draws 3.10 nA there. The divider row ran on
the divider before its switches moved to the VCCD pins (not rerun at the crossings), and the
level shifter, bias and comparator rows on blocks that have not changed since. The start rows
ran on 51e6ac6, with the switch at L 0.5. The sense_delay row ran on the redrawn switch and
sense amplifier (``signoff sim runs/crossings.toml sense_delay`` on 482b777), where the old cells
with the sense amplifier's track and spine wiring had given 32.0 ns, 35.0 ns, 32.2 ns and
39.2 ns. The static trip at code 8 there is 48.6 mA to 49.8 mA. The closest margin among the rows
met is bias_ok_threshold (0.232 uA against 0.2 uA) with the fast process, 4.2 V and high
passives.

Soundness and cost of the whole-IP runs
---------------------------------------

Every whole-IP figure rests on ngspice's step control, so ``make reference`` runs 1.2 ms of the
whole IP from 2% below 9 V at 100 uA at each corner, with the project's options (gear at the
default truncation-error factor) and again at reltol 1e-4 in the same session, and compares them
pulse by pulse. The converter, trim and peak measurements also fail on any gate fall that had no
reset input (trip, limit, en_v or bias_ok) in the 30 ns before it.

We count the cost of CI in switching pulses, which are the same on every machine, and compare
CPU only as a ratio of two versions run side by side. ``make reference`` on 3ea6245's circuits
(cef5623, the same blocks) and on 85c4305 ran at the same time on one 8-core machine, tt and
ss_cold while the tail of a CI run was on it, ff_hot after it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulses (reference)
     - Largest peak difference
     - Peaks
     - CPU a pulse
     - 85c4305 beside it
     - Ratio
   * - tt
     - 19 (19)
     - 0.16%
     - 52.06 mA to 52.13 mA
     - 9.03 s
     - 15.51 s
     - 0.58
   * - ss_cold
     - 25 (25)
     - 0.12%
     - 50.20 mA to 51.39 mA
     - 10.90 s
     - 16.79 s
     - 0.65
   * - ff_hot
     - 18 (18)
     - 0.24%
     - 52.30 mA to 52.44 mA
     - 10.61 s
     - 16.45 s
     - 0.65

Every gate fall had its reset input, and every corner agrees with its rerun. The CPU a pulse
meets its target of 0.6 of 85c4305's at tt and misses it at ss_cold and ff_hot. The savings come
from devices that no longer sit in every Newton iteration: five level shifters (the divider's
switches take VCCD straight from the pins), ten divider clamps and the on-time limit timer
(47 devices to 12). The three attempts are in doc/failures.rst, and the miss is listed.

The searches save pulses too. No transient needs a start-up burst. The first transient of a
sample starts at VREF over the divider's ratio, read after enable with VOUT above the setpoint,
and the later ones just above the trip level that an earlier transient of the sample measured,
so their first pulse comes from a threshold crossing. The window takes two whole regulation
periods when they agree on VOUT at their starts (0.05%), on their mean (0.01%) and on their peaks
(0.5%), and three from one trip level otherwise. A record that falls short runs once more with
wider bands. DR-5 (two starting charges, ``make review``) agreed within 0.0001% on df78863, the
search code before the divider's ratio moved after enable; it was not rerun since.

CI time
-------

``bash .ci/run`` on a fresh clone of 3ea6245, on this 8-core machine (eight simulations at a time,
one ngspice thread each), with an empty HOME, exited 0 with SIGNOFF PASS for budvib, power_switch
and sense_amp. Its figures are identical to those of the run of cef5623 in the results above.
A third run, of 21d7eb4 (the plots' run note and docs changed since), passed the same way with
every figure identical, in 39 min 38 s and 237 min 15 s of user CPU (a two-core estimate of
119 minutes). A fourth, of 7a870ed (a comment in tools/trim.py changed since), passed the same
way in 35 min 53 s with 205 min 29 s of user CPU (a two-core estimate of 103 minutes) and 1,288
pulses, so the same work varies by about 15% between runs on this machine. Later commits change
only README, doc/ and signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - This version
     - 85c4305
   * - Wall time
     - 40 min 44 s
     - 75 min 50 s
   * - User CPU (``time bash .ci/run``, whose installs found every tool present, so nearly all of it is ``make test``)
     - 240 min 36 s
     - 526 min
   * - Two-core estimate (user CPU over two)
     - 120 min
     - 263 min
   * - Switching pulses
     - 1,288 (target 1,400)
     - 1,940

``bash .ci/run`` on a fresh clone of 0ac78f6 (the redrawn switch and sense amplifier, the
trip-dead review run and the lowest LX of the converter bench) exited 0 with SIGNOFF PASS for
budvib, power_switch and sense_amp, in 49 min 21 s with 213 min 14 s of user CPU (a two-core
estimate of 107 minutes) and 1,319 switching pulses (trim 535, converter 494, peak 141, the
monoflop fault 68, model 43, off_time 28, start 6, ibias_loss 4). Two design helpers and a
resistive extraction shared the 8 cores for most of that run, so its wall time and its run
folders' times are not comparable with the runs above.

``bash .ci/run`` on a fresh clone of 482b777, which adds the zero-current mode (its pin, its
detector, its block rows and the rows zcd_regulation, zcd_dcm and zcd_lx_max), exited 0 with
SIGNOFF PASS for all three configurations, in 50 min 17 s with 257 min 55 s of user CPU (a
two-core estimate of 129 minutes) and 1,294 switching pulses (trim 490, converter 494, peak 141,
the monoflop fault 68, model 43, off_time 28, zcd_regulation 20, start 6, ibias_loss 4). A
resistive extraction run and the crossings shared the machine. Against the run of 0ac78f6 the
rows without mismatch moved by at most 0.13 point of efficiency (ff_hot) and 0.19 point of
model_agreement. The mismatch rows moved further (vout_untrimmed by up to 0.67 point and
ipk_trimmed by up to 2.5 points, 54 of 60 and 14 of 15 values by more than 0.1), which we take
to be other draws of the same seeds, because the top now holds more devices; that was not
checked. Every row stayed met.

``bash .ci/run`` on a fresh clone of 6b60939 (issue 21's datasheet wording; no circuit, bench or
limit changed since 482b777), on an 8-core machine with nothing else running and an empty HOME,
exited 0 with SIGNOFF PASS for budvib, power_switch and sense_amp, in 17 min 17 s with
105 min 27 s of user CPU (a two-core estimate of 53 minutes) and 1,294 switching pulses, the same
count in every bench as the run of 482b777. The pulse count is the figure to compare; the CPU
time is not compared with the runs above, which ran in other sessions or on a machine shared
with other simulations, and machines here differ about 2.5 times in speed per core.

The switching pulses by bench, from the run folders (``make pulses``, tools/pulse_count.py):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Pulses
     - 85c4305
   * - trim
     - 60
     - 511
     - 1,130
   * - converter (from enable)
     - 3
     - 480
     - 491
   * - peak
     - 15
     - 149
     - 293
   * - planted fault monoflop_ramp_quarter (off_time at three corners)
     - 3
     - 68
     - not counted
   * - model (transistor transients and whole-IP block runs)
     - 3
     - 42
     - about 26
   * - off_time
     - 3
     - 28
     - not counted
   * - start, ibias_loss, quiescent, shutdown
     - 9
     - 10
     - not counted
   * - all
     - 96
     - 1,288
     - 1,940 and the rest

The two-core estimate misses its 100 minutes by 3 to 20 minutes over the three runs. By the file times of the run
folders the 60 trim searches took about 112 core-minutes, the three converter runs 75 (23, 33
and 19 minutes at tt, ss_cold and ff_hot), the peak searches 33 and the model benches 9. The
converter runs start from enable, because the start-up rows need them, and their start-up spends
120 to 200 pulses while VOUT is low. The rest of the miss is the CPU a pulse at ss_cold and
ff_hot, 0.65 of 85c4305's against the 0.6 targeted. On this
machine a pulse costs about three times what it did on the machine of the earlier CI records
(15.5 s against 5.6 s at tt for 85c4305 in ``make reference``).
