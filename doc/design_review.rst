Design review
=============

The plan was reviewed before any design work, and a second review of the plan added one case
(R2-1). A review of the first cut, read as netlists and run in short transients, added R3-1 to
R3-6, a review of the signed-off design's cost and model added R4-1 to R4-4, and a review of the drawn core and of the on-time limit added R4-5 to R4-9. The fix of R3-1 changes the architecture: the control is no longer a set-reset latch, and
the monoflop no longer has a done latch. Each row gives the failing case, how serious it is, the fix that went into the design or
the reason there is none, the test or run that covers it, and what that run showed. "Not run
yet" means the run exists only as a plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR-1
     - A 1:50 mirror in weak inversion turns the kit's threshold mismatch into about 8% of trip
       current for each sigma.
     - Medium
     - Matched mirrors run in strong inversion. The trip legs are copies of the W 2.5 L 7.5
       unit diode (overdrive about 0.55 V), the bias mirrors are W 3 L 15.
     - 20-seed mismatch run of the comparator threshold and of the trip current at code 8, at tt
       and ss_cold (``make dr1``).
     - ``make dr1``, 20 seeds, every array drawn as on silicon and the bias block's mirror
       drawn too, four-unit reference diode: trip current at code 8 0.86 mA sigma of a 48.4 mA
       mean (1.78%) at tt and 0.97 mA of 49.4 mA (1.97%) at ss_cold, within the 3% budget (see
       R3-5). Comparator
       threshold 1.44 mV sigma (tt) and 1.35 mV (ss_cold), met. Bias mirrors, 20 seeds at tt:
       1.15%.
   * - DR-2
     - One trim_vout code moves the 6 V output by 62% of its move at 9 V, so a code picked at
       9 V leaves 6 V out of limits.
     - High
     - One binary ladder for each range, weighted for equal steps. Span -5% to +5%.
     - Divider bench, row divider_step_ratio (0.95 to 1.05), and the vout_trimmed row at 6 V.
     - Step ratio 1.000 at tt (CI), 1.0023 at ss_cold and 0.9984 at ff_hot (sim), with the
       res_high_po ladders. vout_trimmed at 6 V over the five samples at each corner, 10 uA and
       100 uA (CI): -0.46% to +0.88%, met.
   * - DR-3
     - The latch kicks VFB by 10 to 15 mV through the pair's drain overlap, and demand chatters.
     - High
     - NMOS cascodes between the pair and a clamped first-stage output, and bias diodes of
       their own for the sink and the clamp.
     - Comparator bench with VFB through 1 Mohm and a slow ramp, rows comparator_kick and
       comparator_hysteresis. The comparator_divider bench puts the comparator on the divider
       (9 V range, code 8) and ramps VOUT at 0.21 V/ms through the threshold, rows
       comparator_divider_kick and comparator_divider_transitions_up and _down. The ripple row.
     - Kick 0.13 to 0.16 mV at the three corners on the 1 Mohm source. On the divider (schematic,
       ``signoff sim`` of comparator_divider): kick 0.111 mV at tt, 0.112 mV at ss_cold and
       0.114 mV at ff_hot, exactly one transition on each ramp at each corner.
   * - DR-4
     - A sense amplifier that follows the chip enable costs 150 uA of quiescent current, and one
       woken from zero misses the first pulse at ff_hot.
     - High
     - Mirror gates held by a standing 1.5625 uA, leg currents switched by gate, trip held low
       while gate is low, 60 ns blanking.
     - quiescent at tt, converter at tt and ff_hot, and the sense_delay bench, which prints the
       trip of the first pulse after 100 us of idle and of a pulse after a full off-time.
     - sense_delay (sim, sense path of this version): current at trip of the first pulse after
       idle 50.2 mA at tt, 50.7 mA at ss_cold and 49.4 mA at ff_hot, delay 21.7 ns, 21.3 ns and
       21.5 ns. The converter regulates at every
       corner (CI) with every gate fall ended by a reset input, and a second pulse always
       comes. iq 7.46 uA at tt (CI).
   * - DR-5
     - A trim transient that starts at the setpoint reads its starting charge, biased by the sign
       of the error.
     - Medium
     - VOUT is averaged from the first pulse that comes from a threshold crossing. Pulses that
       begin within 10 us of enable are start-up and skipped, and the window holds at least two
       whole regulation periods that agree on VOUT at their starts (0.05%), on their mean VOUT
       (0.01%) and on their first pulses' peaks (0.5%), or at least three that start at one trip
       level. The search fails when it sees fewer.
     - tools/trim.py with pytest cases (a record with no gate edge, one with a single period and
       one whose periods disagree must fail), and the trim bench at tt, 9 V, 10 uA with VREF at
       1.17 V from two starting charges.
     - pytest cases pass. Two-charge run (``make review``, schematic), started at -4% and -8%,
       both below the -2.44% that VREF 1.17 V gives: untrimmed -2.4334% and -2.4337%, which agree
       within 0.1%, and both pick code 12 and trim to +0.25%. A first run failed at its typical
       transient, which started at -1.5% whatever VREF was; the typical transient now starts
       with the untrimmed one. Rerun on 51e6ac6 (final control, extracted core): untrimmed
       -2.4276% and -2.4275%, both code 12, trimmed +0.2547%. Rerun on df78863 (windows of two
       agreeing periods, sim, extracted core): untrimmed -2.42756% and -2.42752%, both code 12,
       trimmed +0.2547%, with 23 and 53 pulses in three transients each.
   * - DR-6
     - The board Schottky leaks at 85 C, which the model misses and which the quiescent bench
       would read as a negative current.
     - High
     - iq is the vin pin current plus IBIAS, with the diode current printed apart. The model
       takes the diode's drop and leakage (the model is not built yet).
     - quiescent at ff_hot with the diode current printed, and the model bench at ff_hot.
     - quiescent at ff_hot (CI): iq 7.41 uA, diode current 21.1 uA printed apart. The model bench:
       not run yet (the model is not built).
   * - DR-7
     - A cross-coupled shifter holds its state when VCCD is lost, and settles at random at VIN
       power-up with no VCCD.
     - Medium
     - A VIN-domain sense of VCCD clamps each shifter's output low.
     - level_shifter bench at every corner (VCCD stepped off and on, VIN ramped with VCCD at 0),
       row shifter_clamp.
     - Clamp within 304 ns of VCCD stepping off (ss_cold, CI), y at most 22 mV during the VIN
       ramp. VCCD step in the converter (``make review``, dr7_vccd_step, tt, 9 V, 100 uA,
       schematic), VCCD off for 60 us from the middle of a regulation pulse with en held high.
       With res_high_po trim ladders, the gate falls 0.100 us after VCCD crosses half and stays
       below 4 uV, VOUT droops to 8.982 V, switching restarts 4.57 us after VCCD returns, and LX
       peaks at 9.45 V. With the res_xhigh_po ladders and the divider clamps, no pulse followed
       in the 122 us after VCCD returned, because VFB read 1.267 V at VOUT 8.96 V (a false
       solution of the kit's resistor model), and an earlier run was spoiled by a jump of VFB to
       -893 V (doc/failures.rst). Rerun on 51e6ac6 (final control, extracted core): the gate
       falls 0.077 us after VCCD crosses half and stays below 7 uV, VOUT droops by 13 mV to
       8.981 V, switching restarts 4.89 us after VCCD returns, and LX peaks at 9.47 V.
   * - DR-8
     - Only the feedback path bounds LX, so an open vout connection, or trim_vout 15 on a high
       sample, drives LX past 10.5 V.
     - High
     - Trim span narrowed to -5% to +5%. The open vout connection is not protected in this
       release (later work), as the datasheet will say.
     - converter at ss_cold with trim_vout 15 on the highest-output sample, and the converter
       with a 1 Gohm vout bond, recorded as a listed miss.
     - Divider span -5.07% to +4.92% at tt. trim_vout 15 at ss_cold and 100 uA (``make review``,
       dr8_trim_high, seeds 1 to 5, schematic, res_high_po trim ladders): VOUT 4.23% to 5.53%
       high, and the highest sample (seed 4, +5.53%) peaks LX at 10.05 V, 0.45 V under
       10.5 V. The vout pin through 1 Gohm at tt and 100 uA from 9 V (dr8_open_vout,
       schematic, final divider): VFB stays under 17 mV, the switch pulses at its off-time,
       VOUT climbs 6.5 V/ms, and LX peaks at 9.75 V, 10.08 V and 10.40 V at 50 us, 100 us and
       150 us and passes 10.5 V 166.8 us after enable. Listed miss, not protected in this release.
       Rerun on 51e6ac6 (final control, extracted core): trim_vout 15 at ss_cold, seeds 1 to 5,
       VOUT 4.84% to 5.49% high, LX peaks 9.98 V to 10.04 V; open vout, LX 9.77 V, 10.12 V and
       10.44 V at 50 us, 100 us and 150 us, past 10.5 V 159.8 us after enable.
   * - DR-9
     - With ibias lost during an on-time, trip and the on-time limit both lose their currents,
       and the inductor current heads for 1 A.
     - High
     - The on-time limit runs on a res_xhigh_po current from VIN, and bias_ok resets the latch.
     - monoflop bench, row on_time_limit (1.3 us to 6 us at every corner), row
       bias_ok_threshold, and the converter with ibias stepped to 0 during an on-time.
     - On-time limit 2.91 us (tt), 5.54 us (ss_cold), 1.84 us (ff_hot) (CI). bias_ok falls at
       0.36 to 0.44 uA. The ibias_loss bench (whole IP, ibias stepped to 0 during an on-time):
       the gate falls 0.49 us (tt) and 0.62 us (ss_cold) after the loss, and LX stays at 5.04 V
       at most (CI).
   * - DR-10
     - The locked rows need about 230 of the 240 core-minutes that CI has, and an extracted
       array of 250 fingers adds most of the excess.
     - High
     - 100 fingers in the switch. Each trim and peak search runs its three transients in one
       ngspice run.
     - One converter run and one trim run timed at each corner, multiplied by the run counts
       of the locked rows, beside the wall time of CI.
     - CI of this version: 43 minutes on 8 cores and 333 core-minutes (converter 52, trim
       228, peak 47, the rest 6), against the 150 core-minute budget, which is missed and listed
       in signoff/pending. See "CI time" in doc/verification.rst.
   * - R2-1
     - The corners move VIN and VCCD together, so no run sees VIN 4.2 V with VCCD 1.62 V, where
       a VCCD sense whose threshold scales with VIN holds the converter off.
     - High
     - The VCCD sense threshold sits near one NMOS threshold (0.87 V to 1.23 V) and does not
       follow VIN.
     - Row shifter_low_vccd (level shifter at VIN 4.2 V, VCCD 1.62 V, ss_cold) and row
       start_low_vccd (whole IP from enable at the same point, first pulse within 10 us).
     - shifter_low_vccd 4.20 V, start_low_vccd 4.97 us, both met in CI.
   * - R3-1
     - The control latch was driven by self-ending set and trip pulses of 1.4 ns and 3 ns, and a
       time step that spanned one left the latch in either state. Pulses ended at 41 mA to 45 mA
       with no reset input, and split pulses and runts appeared at ff_hot.
     - High
     - Set and reset made level-held first. That was not enough: a time step that overshot the
       trip was rejected, and its retry started from the rejected solution with the latch
       already flipped (doc/failures.rst). The control now holds no state. on is ready, run_off
       and (demand or held), a reset empties the off-time ramp, and done of each timer is a
       function of its ramp voltage. held is set through on and demand within a few ns, kept
       by a keeper that needs over 1 us to empty its 2 pF, and emptied while ready is low, so
       no time step can set it without demand. The step control is gear at the default
       tolerance.
     - The reset check in tools/waveform.py (a gate fall with no trip, limit, en_v or bias_ok in
       the 30 ns before it fails the converter, trim and peak measurements), with pytest cases.
       ``make reference``: 1.2 ms from 2% below 9 V at 100 uA, at each corner, against a
       reltol 1e-4 rerun of the same deck in the same session.
     - ``make reference`` (schematic, before the sense-path repair): 22, 27 and 23 pulses at
       tt, ss_cold and ff_hot, the same count in the rerun, every peak within 0.14%, 0.20% and
       0.16%. After the sense-path repair the first pulse after enable was 35.9%, 22.9% and 0.50%
       apart, because it came while the sense amplifier's leg bias still settled. With the
       four-unit reference diode on 6.25 uA (schematic core): 21, 26 and 20 pulses, the same
       counts in the rerun, every peak within 0.15%, 0.33% and 0.37%, met. Every gate fall had
       its reset input. A held made fast through on alone (because a burst pulse at ss_cold
       ended by demand) missed at tt (1.76%) and ff_hot, one time step setting on and held with
       demand low. On this version (extracted core, held set through on and demand): 20, 25 and
       19 pulses, the same counts in the rerun, every peak within 0.16%, 0.16% and 0.20%, met.
   * - R3-2
     - About 7 s of one core a pulse, 36 minutes for ``make`` at tt, and trim runs of 20 minutes,
       so the trim rows could not run in CI.
     - High
     - Default truncation-error factor once the control was sound (about 2.5 times fewer time
       points a pulse), a 5 us maximum step while idle, and the typical measurement reused at tt,
       9 V, 100 uA. The first search transient of a sample starts at VREF over the divider
       ratio read at its own operating point, and the later ones just above the trip level that
       an earlier one measured, so that none needs a start-up burst. A window needs two whole
       regulation periods that agree, and the stop time counts the board Schottky's leakage and
       the vout pin current read at the same point. The trapezoidal rule (22% fewer
       iterations) and device bypass (24% less time) failed the reference comparison, and a
       dozen further options and circuit changes moved the iterations by 10% or less
       (doc/failures.rst). Pausing each transient once complete was dropped, because ngspice's
       pause ended some runs with a convergence message.
     - CPU a pulse from ``make reference``, ``make`` at tt timed, and the CI total in
       core-minutes against 150 (doc/verification.rst, CI time).
     - 5.6 s to 7.4 s of one core a pulse in ``make reference`` with three corners run at once,
       against the 2.5 s target, which was missed. That target was replaced by the ratio to
       85c4305 of R4-1, and ``make`` became a six-pulse run in regulation (1 min 41 s on a fresh
       clone); see R4-1 for the cost now.
   * - R3-3
     - Every IP ground port was named gnd, which ngspice makes node 0 even as a subcircuit port,
       so the ground bond and pad capacitance were never simulated.
     - Medium
     - The IP ground is vss in every block, symbol, schematic and bench.
     - The converter bench with the 50 mohm ground bond in place prints gnd_bounce_mv.
     - Ground bounce at the IP 9.7 mV peak to peak at tt, 6.3 mV at ss_cold and 7.6 mV at
       ff_hot (converter, CI).
   * - R3-4
     - A whole-IP transient started from an operating point could find the divider near
       -9e8 V, so no pulse came and VOUT moved on false divider current.
     - High
     - A .nodeset on the sixteen divider nodes at their code 8 share of the starting VOUT in
       every whole-IP deck and search (benches/divider_start.spice).
     - Each whole-IP bench prints divider_start_max_v, held at 12 V by the rows divider_start_*
       at every corner.
     - 1.9 V to 7.3 V in every whole-IP run of CI, converter, trim and peak searches, quiescent
       and off-time, at every corner and sample. A jump in the middle of a transient, met later,
       is in doc/failures.rst.
   * - R3-5
     - The kit draws a MOS threshold mismatch once an instance over the root of W L mult, and m
       does not enter it, so each leg array written with m alone drew one unit's mismatch. A DC
       sweep of the trip point at code 8 (40 seeds, tt, ideal ib) gave 12.3% sigma as
       netlisted and 5.6% with mult beside m, led by the common-gate pair (1.5% of trip a mV)
       and the single 2.6 um2 reference diode (0.5% a mV).
     - High
     - mult beside every m. Leg unit, reference diode and detector bias are copies of a
       W 2.5 L 7.5 PMOS (overdrive 0.55 V at tt). Common-gate pair W 72 L 3, detector W 2 L 2
       with a copy of four such devices. Leg B carries one unit more than leg A against a
       detector threshold of 1.5 units, which keeps the code 8 peak near 50 mA. PMOS charge
       dummies on vbp, switched with each leg group, return the channel charge that the larger
       legs give up at turn-on.
     - ``make dr1``, 20 seeds at tt and ss_cold with the bias block's mirror drawn too, trip
       current at code 8 within 3% one sigma. sense_delay at every corner, and ``make
       trip-codes`` for the trip current against code at tt.
     - With the four-unit reference diode (this version, sim): 1.78% sigma at tt and 1.97% at
       ss_cold, met. Static trip at code 8 48.6 mA (tt), 49.6 mA (ss_cold), 47.6 mA (ff_hot),
       current at trip 50.2, 50.7 and 49.4 mA after 100 us of idle. Delay 21.7, 21.3 and
       21.5 ns. armed rises 61.6, 49.7 and 66.0 ns after gate. With the one-unit diode: 1.95%
       and 2.19%, delay 20.0, 13.2 and 23.9 ns. At tt the static trip ran from 35.8 mA (code 0) to 59.8 mA (code 15) in steps of 1.60 mA.
   * - R3-6
     - ib_sns was 1.5 uA in the bias block's comment and 1.5625 uA in the sense amplifier and
       the sense_delay bench, and the bench fed the sense amplifier from a mirror of its own.
     - Low
     - One value. It was 1.5625 uA, one unit, and is now 6.25 uA into a reference diode of four
       units, so that the legs' bias settles before the first pulse after enable (R3-1). Four
       W 4.5 against W 3 give the ratio, because the model's effective width is about 0.35 um
       short of the drawn width. The sense_delay bench feeds the sense
       amplifier from the bias block on 1 uA with 100 Mohm across, as the board does.
     - The bias block's ib_sns at each corner (1 uA into ibias, output at 2 V), and
       sense_delay against the peak bench at tt.
     - ib_sns 6.230 uA (tt), 6.240 uA (ss_cold), 6.205 uA (ff_hot), that is 1.558, 1.560 and
       1.551 uA a unit (bias bench, sim, this version; 1.557, 1.564 and 1.551 uA with the one-unit
       mirror). sense_delay at tt: 50.0 mA at trip with code 8 (one-unit diode). The peak bench at tt (CI, five samples, regulation pulses from idle,
       code 8): 49.6 mA to 52.0 mA before trim.
   * - R4-1
     - CI no longer fit every machine it may run on. ``bash .ci/run`` on a fresh clone of 85c4305
       took 75 min 50 s on an 8-core machine with 526 minutes of user CPU, so a two-core machine
       would need about 263 minutes against the 120-minute cut. ``make test`` held 1,940
       switching pulses (trim 1,130, converter 491, peak 293, model 26). Every device is
       evaluated at every Newton iteration, and the ten level shifters and the divider, idle
       during a pulse, cost about half of one. With en low the divider also stayed across VOUT
       and drew VOUT over 9 Mohm from the cell (0.40 uA at tt) for as long as the part was off.
     - High
     - The divider's trim and range switches take VCCD straight from the pins (five level
       shifters fewer), clamps sit only on its res_xhigh_po nodes, and a switch driven by en_v
       opens the string in shutdown. The on-time limit has a timer of 12 devices in place of a
       47-device monoflop. The power switch is drawn at L 0.65, because its leakage at L 0.5
       took the shutdown current to 0.145 uA at ff_hot. The searches start at the trip level and
       take two agreeing regulation periods. ``make`` is a six-pulse run in regulation at tt.
     - ``make reference`` on this version and on 85c4305 side by side; the switching pulses of
       ``make test`` counted from its run folders (tools/pulse_count.py); ``time make test`` in
       ``bash .ci/run`` on a fresh clone; row shutdown_current (shutdown bench, every corner);
       ``make`` timed on a fresh clone.
     - CPU a pulse 0.58, 0.65 and 0.65 of 85c4305's at tt, ss_cold and ff_hot (target 0.6, met
       at tt, listed), every corner agreeing with its reltol 1e-4 rerun. ``make test`` on a fresh clone of 3ea6245: 40 min 44 s on 8 cores, 240 min 36 s of user CPU, a two-core estimate of 120 minutes against 100 (listed), 1,288 switching pulses against the 1,400 targeted (trim 511, converter 480, peak 149). Shutdown current 6.7 nA,
       3.4 nA and 81 nA from the cell (CI, limit 0.1 uA). ``make`` answers in 1 min 41 s.
   * - R4-2
     - The model took 0.5·clx·(VOUT+VD)² from the inductor at every turn-off and gave none of it
       back. LX is charged with the cell in series, and the ring after demagnetisation returns
       all of that charge but clx·VIN to the cell, so the loss is about
       0.5·clx·((VOUT+VD−VIN)² + VIN²), half as large at 9 V and VIN 3.6 V. The on-time also
       ended at the sense amplifier's trip, without the delay through the control and the gate
       driver, and the Schottky's reverse shunt was its leakage at 9 V over the range's voltage,
       1.5 times too large at 6 V.
     - Low
     - At turn-off the cell gives clx·(VOUT+VD) and the inductor only the rest of the energy
       that LX takes. At the end of demagnetisation the charge less clx·VIN goes back to the
       cell, and a pulse that starts while the diode still conducts gets nothing back. A new
       parameter tgate (0.3 ns to 20 ns) is the mean delay from the trip's rise to the gate's
       fall, both at half of VIN, over the off-time run's pulses after the first, and every gate
       fall there must have its trip within 100 ns before it. The switch turns off at
       tsense + tgate after the trip. The Schottky deck reads the leakage at the range's own
       vset, and the parameter run checks the voltage it was read at.
     - The testbench's pulse checks (charge after the LX edge, peak with tgate) and its energy
       balance (R4-3). Model bench (``signoff sim signoff/budvib.toml model``) at tt, ss_cold
       and ff_hot on c13ad63. The model of f4c8415 run alone on the parameters of the ss_cold
       and ff_hot runs.
     - model_agreement -0.58, -1.23 and -0.35 points at tt, ss_cold and ff_hot (sim, c13ad63),
       against -0.71, -1.36 and -0.48 in the CI run of 51e6ac6, met. Model 86.39%, 85.50% and
       78.26%, transistors 86.97%, 86.73% and 78.61% (9 V, 100 uA, extracted core). On the same
       parameters the model of f4c8415 gave 85.37% at ss_cold and 78.14% at ff_hot, so the LX
       account adds 0.13 and 0.12 points. tgate is 1.95 ns, 2.48 ns and 1.85 ns, which raises
       the peak by 0.14 mA to 0.16 mA and the efficiency by under 0.01 points. eff_10u_model
       59.13%, 63.00% and 32.89% (stretch, still missed at ff_hot). The Schottky deck gives
       0.378 uA at 6 V and 0.462 uA at 9 V at 27 C (ngspice, board diode alone), where the old
       shunt gave 0.462 uA at 6 V.
   * - R4-3
     - The testbench built its expected pulse figures from the same parameters that the model
       reads and checked no energy term. A copy of the model with iq, qpulse and the VCCD and
       IBIAS power left out of its input energy passed, its efficiency 89.8% against 80.6%. No
       parameter from the block runs was checked for plausibility.
     - Medium
     - An energy balance rebuilt from the parameters alone: load and output capacitor, Ron,
       DCR, the cell's and the capacitor's series resistance, rpar, the diode drop by its own
       copy of the diode law, the LX edge, the divider, the diode's reverse current, iq, qpulse
       and the VCCD and IBIAS power. Each pulse's rise and fall are integrated over current, and
       only the model's pulse count, mean output, peak and window are taken from the run. It is
       checked against the model's input energy (within 0.3%) and efficiency (within 0.3
       points) at 100 uA, after the load step, and at 10 uA with the diode at 27 C and at 85 C.
       ron, ipk, tsense, tgate, clx and iq have plausible ranges in tools/model_params.py, and
       a value that is missing or outside its range stops the parameter run. The planted fault
       tests/faults/model_qpulse_dropped.patch leaves qpulse out of the input energy.
     - ``python3 -m pytest -q tests`` (the testbench on a typical and a hot parameter set,
       each planted fault against the checks it must fail, the ranges in and out of range and
       missing). The testbench run alone on the parameters of the ss_cold and ff_hot model
       bench runs.
     - The balance agrees within 0.1% of the input energy on the typical set. The qpulse fault
       fails all eight energy checks (86.3% against 81.0% at 100 uA). A copy without iq, qpulse
       and the VCCD and IBIAS power fails them too (90.2%), and one without the VCCD and IBIAS
       power alone fails in both 10 uA runs. On the
       ff_hot parameters the load step's mean-load check failed, because its bound left out the
       diode's 21 uA reverse current. The bound now counts it, and the testbench passes on the
       ss_cold and ff_hot parameters.
   * - R4-4
     - The project's copy of the locked limits held model_agreement to at most 3 points with no
       lower bound, so a model 10 points below the transistors would have passed, although the
       model must agree within 3 points either way.
     - Medium
     - The limits file is copied again from the lock, where model_agreement has a minimum of -3
       beside its maximum of 3.
     - ``signoff run signoff/budvib.toml`` in CI, row model_agreement at tt, ss_cold and ff_hot.
     - row model_agreement at tt, ss_cold and ff_hot in the README's results (CI of 0ac78f6): -0.69, -1.24 and -0.26 points, within -3 to 3.
   * - R4-5
     - The sense finger was a separate W 2 device on a diffusion island of its own, with field
       oxide on both sides, beside W 20 fingers in a continuous row. The kit fits W 2 and W 20 in
       different model bins, so the 1:1000 ratio rested on two separate fits, and the island's
       diffusion lengths were those of no switch finger.
     - Medium
     - The sense finger is drawn in the row at the switch's pitch, between three dummy gates on
       each side on a W 2 diffusion of its own, so it has the 3.11 um of diffusion on each side
       that an inner switch finger has. The ratio stays 1:1000 by finger count and width
       (100 fingers of W 20 against one of W 2). The bin difference is a row of the switch's own
       configuration, sense_bin: the current a um of a W 20 finger over that of the W 2 finger
       on schematic devices at the sense ratio's bias, held to 0.99 to 1.05 at every corner.
     - ``signoff run signoff/power_switch.toml`` (DRC, LVS, rows switch_ron, sense_ratio and
       sense_bin, the planted layout fault).
     - sense_bin 1.024, 1.031 and 1.013 at tt, ss_cold and ff_hot, and the extracted sense
       ratio 1024, 1031 and 1013 (switch branch d76f881, capacitance only), so the whole
       departure of the ratio from 1000 is the bin difference. Magic writes no SA or SB, so the
       diffusion lengths are drawn but not simulated.
   * - R4-6
     - The switch had only the generator's p+ ring, tied to its own source, and no n-well ring.
       After demagnetisation LX rings below ground (-0.51 V at tt and -0.68 V at ss_cold in the
       CI converter runs of 85c4305), which forward-biases the lx junction every pulse while the
       timers and the comparator are live. The sense amplifier had no ring, and its isolation
       pair, whose drain is lx, sat two rows from the common-gate pair.
     - Medium
     - A continuous p+ ring to vss and, outside it, a continuous n-well ring to vin around the
       switch (a new vin port). The p+ ring reaches the vss pin by its own via stack, not through
       the source stripes. The sense amplifier has a p+ ring around the cell, and the isolation
       pair sits under a ring of its own below the common-gate pair. The converter bench prints
       the lowest LX of the run.
     - ``signoff run`` of both cells (DRC, LVS); converter bench at every corner in CI (lx_min_v);
       the switch's body current with LX below ground, schematic devices.
     - With LX at -0.51 V and -0.68 V the switch's body current is 6.2 uA and 12 uA on
       schematic devices, and most of the LX current (0.21 mA and 2.5 mA) flows in the off
       channel, so the ring's own tie (about 8 ohm) lifts the substrate by under 0.1 mV.
       lx_min_v is -0.449 V at tt (``signoff sim signoff/budvib.toml converter``, limit branch
       f88396f); the figures of every corner are in the datasheet.
   * - R4-7
     - The sense amplifier's layout joined its devices by metal 2 tracks and metal 3 spines
       assigned net by net, a router rather than a drawing of the core. It left 3,519 fF of
       wiring, which raised the sense delay on the extracted core to 33.4 ns, 30.3 ns and 38.3 ns
       at tt, ss_cold and ff_hot (CI of 3ea6245) and to 39.2 ns at the fast hot crossing, against
       the 40 ns that the specification sets at ss_cold.
     - High
     - The cell is drawn wire by wire in the order of the trip path. The common-gate pair (X A B
       B A X), the leg array (common centroid) and the detector and isolation pair (symmetric)
       keep their matching, na and nb are equal bars (0.5 um wide, 30 um long, the same straps
       and six vias each), and the detector's logic sits right above it. Target: the sense delay
       on the extracted core at most 30 ns at every corner and crossing.
     - ``signoff run signoff/sense_amp.toml``; ``signoff sim signoff/budvib.toml sense_delay`` at
       tt, ss_cold and ff_hot; ``signoff sim runs/crossings.toml sense_delay`` at the four
       crossings.
     - Wiring 2,552 fF (g1 6.2 fF against 14.9 fF). Sense delay 22.5 ns, 21.9 ns and 24.3 ns on
       the merged core with the redrawn switch (CI of 0ac78f6, model bench's block runs), and
       22.5 ns, 24.1 ns, 22.7 ns and 24.8 ns at the crossings (sim on 482b777), so the target
       holds everywhere. The static trip at code 8 moved by under 0.1 mA (sense branch 6f1a236).
       The cell is 250.8 um by 98.5 um against 199 um by 305 um.
   * - R4-8
     - The sign-off extracts capacitance only. The README's hand count of the switch's metal
       (35 mohm, a 3.3% fall of the sense ratio) and a scratch extraction with resistance
       (Ron 0.28 ohm higher, the ratio 6.7% lower) were not reconciled, and na and nb were
       0.2 um metal 2 tracks carrying about 50 uA each against a 52 mV sense voltage.
     - Medium
     - ``make rc`` extracts both cells with resistance in scratch configurations
       (tools/rc_configs.py) and prints their Ron, sense ratio, static trip at code 8 and sense
       delay beside the sign-off's figures. The sense ratio must stay within 900 to 1100 at every
       corner in both extractions.
     - ``make rc``.
     - Switch with resistance (``make rc`` on e301b35): Ron 1.533 ohm, 1.589 ohm and 1.604 ohm,
       sense ratio 965, 973 and 958 at tt, ss_cold and ff_hot, against 891, 900 and 887 before
       the sense finger's contacts were drawn at the switch columns' density per finger. The
       hand count left out the diffusion contacts and the diffusion, about 0.19 ohm of the
       0.24 ohm (doc/verification.rst). Ron with resistance is above the 1.5 ohm of switch_ron
       and is listed (switch_ron_rc). The sense amplifier's resistive runs did not finish within
       60 minutes a corner, so the trip at code 8 with resistance is not measured (rc_trip).
   * - R4-9
     - No bench ended a pulse by the on-time limit while ibias was present. With the trip held
       off, the older limit of up to 5.5 us gave about 270 mA at ss_cold, and 3 ms from 8.95 V
       at nominal codes put LX at 10.21 V, so a part trimmed high would pass 10.5 V.
     - High
     - The on-time limit has its own timer (R4-1), 2.08 us to 3.16 us at the three corners. A
       review run cuts the trip: a copy of the top netlist with the control's trip input tied
       to vss (build/netlist/budvib_trip_dead.spice, written by the Makefile, which fails unless
       exactly one line changed), 8 ms at 9 V and 100 uA from VOUT 8.95 V.
     - ``make review``, trip_dead at tt, ss_cold and ff_hot with trim_vout 8 and 14 (the highest
       code that the datasheet allows), extracted core.
     - Every pulse ended by the limit. At code 8 the inductor current at the limit was 183.7 mA,
       165.2 mA and 169.6 mA at tt, ss_cold and ff_hot, LX at most 9.874 V, 9.897 V and
       9.699 V, and each off-time was set by the load (at least 304 us). At code 14 LX reached
       10.255 V, 10.295 V and 10.101 V, and the shortest off-times, between the opening pulses
       back to back, were 2.167 us, 2.340 us and 1.981 us (limit branch 05dbae6). The timer was
       not changed. The deck caps the time step at 100 ns, because with a 5 us cap one step
       spanned a gate rise at tt and that pulse ended at 197.6 mA. With that cap the limit also
       read only 0.41 V and 1.17 V at the interpolated gate fall at ff_hot, so the measurements'
       reset check, which looks 30 ns before each fall, would have failed pulses that the limit
       ended; the CI benches end their pulses by trip. Not run: a part at the
       untrimmed +6% limit on code 14 with the trip dead, a double fault, which would put LX
       near 10.85 V (estimate from the 0.9 V that LX stands above the code 14 setpoint).
     - See the README's results for the CI run of this version.
   * - R4-10
     - The whole-IP efficiency depends on the bench's largest time step. The regulation bench at
       tt gave 86.99% with its 5 us cap, 86.36% with 0.5 us and 86.25% with 0.1 us on one
       circuit, and a change of 0.56 fF on LX moved the 5 us figure by 0.14 point through the
       placement of time points alone. ``make reference`` compares each pulse's peak and the
       pulse count with a reltol 1e-4 rerun, but not the efficiency, and keeps the 5 us cap.
     - Medium
     - None yet. Every efficiency row has a margin of over 20 points, and the model (86.27% at
       tt) lies nearer the 0.1 us figure than the CI's 86.96%. Listed as eff_timestep.
     - Regulation bench at tt with caps of 5 us, 0.5 us and 0.1 us (zcd branch, outside CI).
     - Found while the zero-current mode was built; the converter and model benches were not
       rerun at a finer step.
