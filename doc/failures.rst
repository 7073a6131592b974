Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.
Figures are from schematic simulations at the corner named.

Sense amplifier trip at 27 mA instead of 50 mA
----------------------------------------------

The static trip point at code 8 came out at 26.8 mA at tt. The reference diode was a 0.84 um
device and the legs were single wide devices, so the kit's width-dependent threshold shift
changed the mirror ratio by almost a factor of two. Every leg device is now a copy of the
1.3125 um unit diode (m copies of one unit within a leg, separate instances between legs), and
the trip point at code 8 is 48.4 mA at tt.

Sense delay of 50 ns
--------------------

With the trip leg compared against the sense current at a high-impedance drain node, that node
slewed from VIN to the gain stage threshold on the few microamperes of imbalance, and the delay
was 50 ns at tt. The leg surplus now flows into an NMOS diode, whose 1:4 copy is compared with
8 uA, and a low-threshold inverter drives the hysteretic inverter. The delay is 25 ns at tt,
21 ns at ss_cold and 31 ns at ff_hot.

Comparator kick of 2.6 mV on VFB
--------------------------------

The second stage's current sink shared its gate with the tail reference, and the output clamp
shared the cascode bias. The output swing coupled through Cgd into both nodes and moved the
tail, which reached VFB through the pair. The sink and the clamp now have their own bias
diodes, and the kick is 0.15 mV at tt.

Monoflop drew 12.6 uA after done
--------------------------------

The comparator output idled low, which turned the vref-gated device on in reverse and opened a
path from VIN through the load and the pair. The output now idles high, the active load is
pulled up when idle, and the ramp is emptied at done. The current after done is 0.16 nA at tt.

Monoflop latch metastable at ff_hot
-----------------------------------

Shutting the comparator down from done removed the set signal before the done latch had
resolved, so done hung near 1.7 V or rose several times in one run pulse. The comparator output
is now held in its crossed state until run falls.

Off-time of 7.6 us at ss_cold
-----------------------------

A single PMOS switch in the ib branch had its source near 1.35 V and was barely on, so the bias
sink fell into triode and the charging current collapsed. A transmission gate replaced it, and
the off-time at ss_cold is 2.35 us.

Gate re-fired 10 ns after each trip
-----------------------------------

The first whole-IP run at tt showed bursts of 60 ns pulses after every regular pulse. The
trapezoidal rule rang on the logic nodes and, with a 20 ns maximum step, a trip pulse fell
inside one time step, so the control latch was left half set. Gear integration is now set for
every simulation of the project.

Short pulses and runts with gear at the default tolerance
---------------------------------------------------------

With gear at the default truncation-error factor (trtol 7), whole-IP runs of the first cut showed
5 ns runts, pulses cut at 35 mA to 40 mA, and in one mismatch sample a control latch left stuck so
that switching stopped. trtol 1 was set for every simulation and seemed to cure it, but a fresh
run at tt with trtol 1 still ended 34 of 179 pulses at 41 mA to 45 mA. trtol 1 only made the
fault rarer. The cause was the control latch, as the note on the retried time step below
explains, and trtol is back at its default.

Control latch flipped by a retried time step
--------------------------------------------

With set and reset made level-held (set held until the sense amplifier armed, reset held by the
off-time timer through the off-time), a run of 22 pulses from near regulation at tt still ended
a pulse at 42.6 mA with no reset input, and gave a 3 ns runt in regulation. In each case a time
step of 25 ns to 90 ns in the on-time overshot the trip and was rejected, and the retry, a few
ns long, started from the rejected solution, in which the latch had already flipped. The latch
holds either state with no input asserted, so the retry kept the flipped one. A 0.5 pF state
node that took 10 ns to change did not help, since a 40 ns step flipped it just the same. The
control now holds no state of its own. on is ready, run_off and (demand or held), a reset empties
the off-time ramp, and done of each timer is a function of its ramp voltage alone. The same run
at trtol 7 ends every one of its 22 pulses by trip at 49.35 mA to 49.40 mA, within 0.14% of a
reltol 1e-4 rerun (``make reference``).

Pulse ended by the comparator
-----------------------------

The first control without a latch made on from demand, ready and run_off. It ended the last pulse
of the start-up burst at 37.8 mA, because the comparator answered the previous pulse 2.8 us after
it, in the middle of this one. held, a copy of on that rises in about 30 ns and falls in about
150 ns on its own 0.3 pF, now keeps a pulse that has started. After a reset, ready is already low,
so held cannot restart a pulse.

Monoflop drew 11.5 uA once full
-------------------------------

The first monoflop without a done latch pulled its comparator output low once the ramp was full.
That turned the ramp-side input device on in reverse, as in the note on the monoflop that drew
12.6 uA, and 11.5 uA flowed from the pulled-up reference side through the pair. The output is now
held high once full, done is full or crossed, and the current once done is 0.65 nA at tt.

Off-time lost after a 3 ns trip
-------------------------------

At ff_hot the peak search showed pairs of pulses 0.8 us apart, the second starting with 25 mA
still in the inductor. trip lasts only until the gate falls, 3 ns at ff_hot, and the off-time
ramp, emptied by a 2 um device, was still above the empty threshold when trip ended, so the
off-time restarted from 1 V and ended after 200 ns. A first fix held the ramp empty for as long
as the slow copy of on stayed high after each pulse, but that made the pulse and its end a loop
that a retried time step could flip, and the first pulses after enable ended at 32 mA with no
reset input. The ramp is now emptied by an 8 um device within about 1 ns, and the pairs are gone.

Divider at -1260 V in the middle of a transient
-----------------------------------------------

In the same search, the typical measurement regulated for five periods and then, at the trip
of one pulse, VFB jumped to -1260 V, where the kit's voltage-coefficient term of the short trim
segments turns negative. The comparator saw VFB far below VREF, and the output ran away by 36 mV
a pulse. Nothing but the tap's 50 fF held VFB, so one Newton step could carry it that far. Off
transistors from the tap and the upper string nodes to vss, and from the tap to vin, were added
first (kit junction diodes moved the output by 1.8% at tt and 48% at ss_cold, and were dropped).
They were not enough: a CI trim run at 6 V still found a divider node at 2.2 kV, and a VCCD step
at tt left VFB 5% high after the range switch came back. Both trim ladders are now res_high_po,
whose kit model is linear, with the same resistance a segment, and every node of the string
has an off transistor to vss and one to vin (to vout for the upper nodes), whose drain junctions
limit each Newton step. The trim error at code 8 moves by at most 0.26% at the corners, where the
two resistor types shift apart, the VCCD step restarts 4.6 us after VCCD returns, and the trim run
at 6 V that had failed regulates. The trim and peak searches also fail now when any divider node
leaves 1.5 times the setpoint at any time of a transient.

Operating point lost in the divider resistors
---------------------------------------------

The quiescent and start benches stopped at the operating point with an overflow in the body
term of a res_xhigh_po segment, after dynamic gmin stepping had failed. The search wandered to
hundreds of volts, where the kit's voltage coefficient overflows. A 1 Tohm shunt on every node
(rshunt) lets gmin stepping finish, and both benches now start.

Monoflop ramp head start at the top level
-----------------------------------------

The block bench had no load on the ib pin. At the top level the 50 fF wire load of an idle ib
net sits at ground, and joining it to the pulled-up mirror gate at the start of a timing pulled
that gate low, so the ramp charger gave a burst of current and the ramp started ahead. The
pull-up on the mirror gate now lets go about 10 ns after the ib branch closes, and the block
bench carries the 50 fF loads. The off-time at tt is 2.24 us, and the on-time limit 3.06 us.

Level shifters too slow to simulate
-----------------------------------

The first level shifter had 18 transistors and a MIM capacitor for its VCCD latch, and the ten
shifters took half of the device-load time of every whole-IP transient, though they never switch
during one. The shifter now has nine transistors: the output is the latch node itself, a
VCCD-gated pull-down keeps either side from switching while VCCD is absent, and a diode and a
VCCD-gated PMOS in series lift the latch so that the output clamps low. It draws at most 40 nA,
and only with its output high.

Level shifter left high during a VIN ramp
-----------------------------------------

A version of the nine-transistor shifter without the input inverter let y rise to 1.3 V to
2.5 V while VIN ramped with VCCD at 0 and a high, because the input leaked into y before the
VCCD sense could act. The input inverter is back, the VCCD gating moved to the other pull-down,
and the pull-ups are made unequal so that the pair powers up with y low. y stays below 22 mV.

Schottky model failed at 85 C
-----------------------------

The maker's BAT54 model has VJ of 0.2 V, which ngspice's temperature scaling drives below zero
near 85 C, and the operating point failed. The board model sets tlevc=1, which holds VJ and CJO
at their 27 C values.

Divider settled at a false operating point
------------------------------------------

With range high the first divider found VFB at 21 V and an inner node at 26 V, with no
convergence message. The kit's voltage-coefficient term takes a short, narrow segment (w 0.69,
l 3 um) through zero resistance near 30 V, and ngspice parked the smallest segment there. The
ladder segments are now 2.85 um wide, which moves that point to about 85 V, and the divider bench
prints the highest node voltage.

Bias mirrors at 2.4% sigma
--------------------------

A 20-seed run of mirrors with W 3.5 L 7 gave 2.4% sigma at tt, because the overdrive was only
0.19 V. W 3 L 15 gives 1.15%.

Level shifter missed a slow VCCD loss
-------------------------------------

With VCCD ramped down over 20 us and the input high, the first shifter stayed high at ff_hot,
because its charge node followed VCCD down through subthreshold conduction. A leaking PMOS was
added to finish the flip. The nine-transistor shifter that replaced it ends with y low once VCCD
is near 0 V at every corner.

Divider at a false operating point in whole-IP runs
---------------------------------------------------

Two of the five peak searches at ss_cold in the CI run of the first cut saw no pulse at all,
and VOUT moved by about 2 mA with the switch off. The operating point at the start of the
transient had the upper divider nodes at about 9e8 V of alternating sign: the kit's
res_xhigh_po model turns its resistance negative far beyond its voltage range, and the search
settled on that solution. Every whole-IP deck and search now places a .nodeset on the sixteen
divider nodes at their code 8 share of the starting VOUT (benches/divider_start.spice), and
prints the highest divider node at the first time point, held by the rows divider_start_*.

Trip current mismatch of 9.5%
-----------------------------

The 20-seed run of the sense-delay bench (``make dr1``) gave a static trip current at code 8 of
48.4 mA with 4.58 mA sigma (9.5%) at tt, against a 3% budget. The kit draws a MOS threshold
mismatch once an instance and divides it by the root of W L mult, and m does not enter it, so a
leg array written as m=24 drew one unit's mismatch. A DC sweep of the trip point at code 8
(40 seeds at tt, ideal ib) gave 12.3% sigma as netlisted and still 5.6% with mult beside m,
because the common-gate pair (W 20 L 1) moves the trip by 1.5% for each mV of offset against a
switch drop near 50 mV, and the one 2.6 um2 reference diode sets every leg.

Every array now carries mult beside m. The leg unit, the reference diode and the detector bias
are W 2.5 L 7.5, the common-gate pair W 72 L 3 and the detector W 2 L 2 with a copy of four.
With the longer legs the first pulse after idle tripped 115 ns late at 54.5 mA, because each leg
device gives up a third of its channel charge to vbp as it enters saturation. That dipped vbp by
90 mV, and the 1.56 uA unit needs microseconds to restore it. PMOS capacitors on vbp, switched
with each leg group, now take that charge back, and vbp is within 6 mV 100 ns after gate rises at
every corner. ``make dr1`` gave 1.95% sigma at tt and 2.19% at ss_cold with the bias block's
mirror drawn as well, and the delay is 20.0 ns at tt and 13.2 ns at ss_cold.

Switching pulse above its cost target (open)
--------------------------------------------

A whole-IP pulse cost 5 s to 9 s of one core against a first target of 2.5 s, and ``make`` at tt
took about 16 minutes against 12 (now a six-pulse run in regulation, 1 min 41 s). Five attempts were made and measured against the reltol 1e-4
reference. The default truncation-error factor (trtol 7 in place of 1), safe once the control
held no latch, gave about 2.5 times fewer time points a pulse (about 650 in place of 1,700) and
is kept. A 5 us maximum step while idle saved another 10% and is kept. The trapezoidal rule saved
22% of the iterations but gave two pulses more at tt and peaks up to 4% off at ff_hot, and device
bypass saved 24% of the time but ended one pulse 2% low, so both were dropped.

The fifth attempt measured where the iterations go, in a nine-pulse run from 0.5% below 9 V at
tt (scratch runs, not kept): about 3,700 Newton iterations a pulse at 1.6 ms each, 70% of it in
device evaluation. chgtol 1e-13 gave 19% fewer time points but 5% more iterations, trtol 10 gave
10% fewer iterations with one peak 0.4% from the reference, and itl4 of 5 or 20, a maximum step
of 10 us or 20 us, the comparator and sense hysteresis switched off and linear resistors in the
divider each changed the count by under 4%. Ideal level shifters saved 19% of the time. Pausing
the run at marks around one pulse showed half of its iterations within 30 ns of the rise and the
trip, at up to 17 iterations a point, and the idle wait at about 10 iterations a point. Every
kit MOS carries rbodymod 1 and source and drain resistances, so each of the 390 transistors adds
up to five internal nodes. No option found reaches the target, and a design with far fewer
transistors would be needed to meet it; the miss stays listed.

A new target then asked for the CPU of a pulse at 0.6 of 85c4305's, both versions measured by
``make reference`` side by side on one machine. Three attempts were made:

- The divider's trim and range switches moved to the VCCD pins, which removed five of the ten
  level shifters, and the divider kept clamps only on its res_xhigh_po nodes (49 devices to 40,
  90 shifter devices to 45). With the switch at L 0.65 as well, ``make reference`` gave 12.50 s,
  13.70 s and 12.70 s a pulse at tt, ss_cold and ff_hot against 16.17 s, 17.21 s and 15.78 s for
  85c4305 beside it, ratios of 0.77, 0.80 and 0.80 (cef5623's parent before the timer merge,
  every corner agreeing with its reltol 1e-4 rerun).
- The on-time limit timer, a second monoflop of 47 devices, was replaced by a timer of 11
  transistors and a MIM capacitor (limit_timer). The regulation deck at tt (six pulses), run as
  scratch copies of 3ff80d8 and of the version before it side by side in five pairs, gave 8.4%
  fewer circuit equations, 3.3% fewer Newton iterations and 2.5% fewer time points, and 0.76 to
  1.06 of the CPU as the load of the machine changed.
- Device bypass was tried again on the version with the new divider, with the reltol 1e-4 rerun
  kept without bypass. It saved 15% at tt but gave 20 pulses against the rerun's 19, so it was
  dropped, as on the first cut.

The version with all of the kept changes is in doc/verification.rst (soundness and cost), with its ratios.

make test above its cost target (open)
--------------------------------------

``make test`` must stay within 150 core-minutes. Because the pulse can't be made cheap enough
(above), the attempts went into the number of pulses, each measured in a full CI run:

- Each search transient starts just below the output it is expected to regulate at, from the
  divider's ratio read at the operating point of the same circuit, in place of 1.5% below the
  setpoint, so the searches could run to their end in CI. Full runs of those versions took 272
  to 353 core-minutes.
- Pausing each transient as soon as its regulation periods were complete was dropped, because
  ngspice did not pause the same way from run to run (below).
- One rerun for a start above regulation and one for twice the periods when double pulses leave
  a record short. In the CI run of cad706a most 6 V searches paid for a short transient before
  the long one, and ``make test`` took 422 core-minutes.
- A search whose typical measurement picks code 8 takes its untrimmed transient as the trimmed
  one, because the circuit and conditions are the same, and a search that needed the longer run
  at a setpoint starts its later transients there long. In the CI run of 51e6ac6, 24 of 60 trim
  and 4 of 15 peak searches saved their trimmed transient, no transient ran twice, and
  ``make test`` took 220 core-minutes (200 minutes of user CPU), 32 minutes on eight cores.

- No transient needs a start-up burst. The first transient of a sample starts at VREF over the
  divider's ratio, and the later ones just above the trip level that an earlier transient of the
  sample measured, so that their first pulse comes from a threshold crossing. The window
  needs two whole regulation periods that agree, in place of three after a start-up burst, and
  the stop time uses the measured pulse charge. Run side by side on df78863 against f4c8415
  (sim, extracted core, two samples each): trim at ss_cold, 6 V, 10 uA from 35 pulses in five
  transients to 17, trim at ff_hot, 9 V, 100 uA from 38 to 19, peak at tt from 32 pulses in four
  transients to 16. Every code was the same, every VOUT error within 0.0003% and the mean peak
  errors within 0.04%. The worst peak errors moved by up to 0.19%, because peaks of one record
  differ by up to 0.3% from pulse to pulse and the window now holds fewer of them.

The trim rows alone need 60 searches at about 6.6 s of one core a pulse, so the target needs a
cheaper pulse; the miss stays listed with its figure.

First pulse after enable ended with blanking
--------------------------------------------

``make reference`` on the repaired sense amplifier gave the first pulse after enable 46.8 mA with
the project's options and 34.4 mA at reltol 1e-4 at tt. That pulse came about 4.5 us after
enable, while the sense amplifier's leg bias was still settling (vbn at 0.59 V against 0.96 V), so
the detector already read over the trip point and trip followed the end of blanking, at 6.07 us in
both runs. Its start, 5.45 us against 5.62 us, was set by the off-time timer's first ramp on a bias
current that was itself still starting. The longer leg unit that the matching needs put about
4 pF of gate on vbp, which one 1.56 uA unit slewed in about 8 us. The reference diode is now four
units fed by four units of ib_sns (6.25 uA), so vbp is within 3 mV of its final value 4 us after
enable, and the first pulse at tt ends by trip at 50.05 mA against 50.08 mA in the reltol 1e-4
rerun. The quiescent current rises from 7.5 uA to 12.1 uA at tt.

Search transients paused by ngspice
-----------------------------------

To stop each search transient as soon as it held its three regulation periods, the searches set
``stop when time > t`` at half-period marks and resumed until the record was complete. In the CI
run that followed, 50 of the 75 trim and peak runs failed at their first mark, because ngspice
printed "Too many iterations without convergence" where it otherwise prints "pause requested",
and a rerun of one of those runs on its own paused as expected. A stop whose outcome differs from
run to run can't carry sign-off figures, so the pauses were taken out, and each transient runs
to its computed stop time. The starts just below the expected output, which saved most of the
pulses, are kept.


Start-up pulse from a start within the hysteresis
-------------------------------------------------

In the first run of the searches that start above the trip level (ss_cold, 6 V, 10 uA, sample 2),
the trimmed transient started 2.8 mV above the trip level that its untrimmed transient had
measured and still gave a pulse 5.3 us after enable. The comparator can come up asserted at
enable, and its hysteresis is about 5.7 mV at VOUT on the 6 V range, so that pulse came from
enable and not from a threshold crossing. The record then held one whole regulation period, and
the rerun with wider bands cost 14 pulses. A transient planned from a measured trip level now
starts above its band by 0.17% of VOUT (2 mV at VFB, the most that comparator_hysteresis allows)
and by the fall of VOUT in 25 us, and the stop time counts a start-up pulse for any start within
the hysteresis. The same search then ran its three transients in 10 pulses with no rerun.

Sense delay of the drawn sense amplifier
----------------------------------------

The first extraction of the drawn sense amplifier put the sense delay at 31.8 ns at ss_cold and
39.5 ns at ff_hot, against 21 ns to 22 ns on the schematic. The wiring adds about 15 fF to the
detector output g1 and 9 fF to its bias copy g1p, which the detector swings on a few
microamperes, at about 0.3 ns a fF, and some 50 fF to nout and ncg. The row is met at ss_cold,
where the specification sets it, but ff_hot keeps only 0.3 ns of margin. Shorter g1 and g1p
wires, with the detector's bias copy moved next to the detector, are the next step.

Kit cell named sense_amp
------------------------

The kit's SRAM library holds a cell named sense_amp, which Magic's search path finds, so the
layout script's first load opened that cell instead of a new one. The script now creates its cell
by name before loading it.

Burst pulse ended by demand after 23 ns
---------------------------------------

A CI trim run at ss_cold, 6 V, 100 uA ended the second pulse of its start-up burst 23 ns after the
gate rose, with no trip, limit or enable in view, and the reset check failed the run. The pulse
had started as ready rose while demand was still high, and the comparator's late answer to the
first pulse took demand low before held, which then rose in about 25 ns at ss_cold, had caught
the pulse. held's pull-down is now W 2 L 1 in place of W 0.42 L 4, so it rises within a few ns,
and the five samples of that case regulate with every gate fall ended by trip.

Pulse started by on and held with no demand
-------------------------------------------

With held's pull-down made fast, ``make reference`` missed at tt (1.76%) and ff_hot (19 pulses
against 20). A rerun of the tt case that saved the control's nodes showed a pulse at 827.6 us
with VFB 2 mV above VREF and demand low: in one 3 ns time step on and held rose together. They
form a loop (on sets held, held keeps on), and with a pull-down that empties held's 0.3 pF in a
few ns, both high was a solution of that step. Three more pulses followed, peaks 0.8 mA low, and
the output overshot.

held was first set through on and demand in series and kept by on alone through the old
W 0.42 L 4 device. tt then agreed, but at ff_hot an 81 ns time step found on and held high with
demand low, because that keeper empties 0.3 pF in about 20 ns there. held_b is now 2 pF, set
through on and demand (W 8 L 0.5 each, a few ns), kept by two W 0.42 L 20 devices in series
(1.6 uA to 3.6 uA, so over 1 us to empty it at every corner, and a step that long with the switch
on would pass the trip current), and pulled back to VIN through a PMOS on ready while the
off-time runs.
``make reference`` then agreed at every corner (20, 25 and 19 pulses, the same counts in the
rerun, every peak within 0.16%, 0.17% and 0.49%), and the five samples of the ss_cold, 6 V,
100 uA trim run that had shown the 23 ns burst pulse regulated with every gate fall ended by trip.

In CI that version stopped the converter run at tt 254 us after enable with a time step too
small, on a divider clamp's node. One 19 ns step had taken the gate from 0 V to 3.55 V at the
start of a burst pulse. Such a pulse starts as ready rises, and the W 2 pull-up on ready was then
still turning off against the set path, which is the likely cause. The pull-up is now W 0.42 L 1
(20 uA at ss_cold), which still charges the 2 pF back to VIN in about 0.3 us of the 1.6 us
off-time. The same converter deck then ran past that point and to its end, ``make reference``
agreed at every corner (every peak within 0.16%, 0.16% and 0.20%), and the ss_cold, 6 V trim
samples regulated as before.

9 V ladder left in the 6 V range
--------------------------------

The first divider with its switches on VCCD held the 9 V ladder fully in circuit in the 6 V
range, so that it needed no inverse of range. That put 74 kohm more res_high_po into the 6 V lower
string, and because the two resistor types drift apart with temperature in the kit (res_xhigh_po
loses its coefficient in ngspice), the 6 V output at code 8 moved from +0.39% to +0.56% at
ss_cold and from -0.39% to -0.55% at ff_hot (divider bench), a shift that trim at 27 C cannot
take out. The 9 V ladder now sits at the ground end of both ranges and is held at code 8 in the
6 V range by range_b, now from an inverter on VCCD. Every closed switch then lies below
0.12 V, and the 6 V output at code 8 is +0.40% at ss_cold and -0.40% at ff_hot.

Shutdown current at ff_hot
--------------------------

With en low the divider used to stay across VOUT and draw about VOUT over 9 Mohm from the cell
through the inductor and the Schottky: 0.40 uA at tt, 0.25 uA at ss_cold and 0.72 uA at ff_hot
(shutdown bench). A switch at its ground end, driven by en_v, now opens the string, and the cell
current is 8.1 nA at tt and 3.7 nA at ss_cold. At ff_hot it was still 0.145 uA against 0.1 uA:
113 nA was the subthreshold leakage of the off power switch, whose drain sits at VIN 4.2 V through
the inductor at 85 C with the fast process, 27 nA came in at the vin pin (12 nA of it the VCCD
sense of the trim_peak3 shifter, whose output is high at code 8), and the divider's enable
switch leaked 0.7 nA.

The switch is now drawn at L 0.65. Schematic runs of the switch alone gave 0.104 uA from the cell
at L 0.6 (Ron 1.20 ohm to 1.26 ohm), 0.082 uA at L 0.65 (1.29 ohm to 1.36 ohm) and 0.053 uA at
L 0.8, where Ron reached 1.56 ohm to 1.67 ohm against the 1.5 ohm row. With the drawn switch at
L 0.65 the shutdown bench gives 0.083 uA at ff_hot (sim, dcf373b), and the regulation run at tt
lost 0.12 points of efficiency (86.88% against 87.00%).

Sense finger on a diffusion of the switch row
---------------------------------------------

The first redraw of the switch tried to give the sense finger the row's own diffusion, stepped
from W 20 down to W 2 inside one source or drain region of 0.29 um. That breaks the thick-oxide
rules for diffusion past the gate and for poly-to-diffusion spacing. The sense finger now has a
W 2 diffusion of its own with three dummy gates on each side at the row's pitch, and one pitch is
left out between that group and each half of the switch, so the sense finger sees the same
diffusion length on each side (3.11 um) as an inner switch finger.

Dummy with the whole vss diffusion as its source
------------------------------------------------

With vss on both sides of every dummy gate, Magic gave one dummy the whole vss diffusion of the
switch as its source area (ps written as 2.06106k), and tools/merge_parallel.py, which reads
plain numbers, stopped ``make merged``. The dummy next to the sense drain keeps vss on its other
side, and the outer dummy columns alternate lx and vss as the power columns do. The schematic
carries them as XMdumd (sns to vss) and XMdum (lx to vss, five fingers of W 2).

Guard rings 1.0 um apart
------------------------

The p+ ring to vss and the n-well ring to vin, 1.0 um apart between their centres, failed
Magic's spacing of thick-oxide n-tap to p-tap (0.76 um at least between the diffusions). They
are 1.1 um apart.

Sense amplifier wiring that slowed the trip
-------------------------------------------

The first layout of the sense amplifier joined its devices by metal 2 tracks and metal 3 spines
assigned net by net. It left 3,519 fF of wiring, and the sense delay on the extracted core rose
from about 21.5 ns on the schematic to 33.4 ns, 30.3 ns and 38.3 ns at tt, ss_cold and ff_hot
(CI of 3ea6245). At ff_hot the wiring added 15.4 ns, 7.0 ns of it from g1, g1p and x1, and 10 fF
more on g1 costs 0.21 ns a fF on the schematic. The cell is now drawn wire by wire, with the
detector's logic right above it, and its wiring is 2,552 fF, of which 1,194 fF is the n-well to
vss and 670 fF the decoupling capacitor's bottom plate over the leg array. g1 has 6.2 fF against
14.9 fF, and the sense delay is 22.6 ns, 22.5 ns and 24.4 ns (``signoff sim signoff/budvib.toml
sense_delay`` on the merged core, sense branch 6f1a236).

Diode units counted by mult
---------------------------

The first hand-drawn leg array had 16 reference diode units, read from ``m=4 mult=4``. mult only
scales the mismatch, so the diode is four units, and LVS failed on the count. The array was
redrawn with five unit pairs to each half, which also removed its spare slots. The end and filler
dummies of the array (vin on both sides, gate on vbp) are not shorted dummies, so the schematic
carries them as XMleg_dummy (m=17 mult=17).

Blanking stretched by a shared metal 4 run
------------------------------------------

In the first hand-drawn sense amplifier the blanking (armed) ended 84.3 ns after the gate rose
at tt, against 61.6 ns on the schematic. vbn ran 100 um on metal 4 beside gate_b, so each fall of
gate_b kicked vbn down and starved Mk3, the blanking sink. Mk3, Mk1 and Mk2, the armed inverter
and Cblk now sit next to the vbn diode, and the blanking ends after 66.4 ns at tt.

Detector mark flipped by a time step
------------------------------------

The first zero-current detector held its result on a node with a keeper and a leak, and its
armed signal waited for zero. In a burst run at tt with a 0.5 us step ceiling, ngspice settled
that node in its other state within one 45 ns step, which ended pulses at 33 mA to 44 mA and once
turned the switch on during demagnetisation with 4.9 mA in the inductor. The node is now a
capacitor filled only while LX is low inside the armed window and emptied at a reset, at done or
with the zcd pin low, from one signal that drives both paths, so no loop remains. The detector
stays armed through a pulse that zero started.

Time step too small at the detector bench's edges
-------------------------------------------------

A 0 V current meter in series with the detector's drain, and a source with no resistance in the
block bench, stopped the ss_cold and ff_hot runs at the mode pin's edge with a time step too
small. They are 1 ohm and 1 kohm.

Efficiency window around double pulses
--------------------------------------

At ff_hot every period of the zero-current mode holds two pulses 0.5 us apart, because demand is
still high when zero rises. A window from the first to the last turn-on then read 92%. The bench
now starts a period only after an off-time longer than 15 us.
