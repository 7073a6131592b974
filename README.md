# BUDVIB

BUDVIB is a boost converter IP on SKY130 for a radio front-end chip. It makes the 9 V (or 6 V)
bias of an off-chip varactor bank from a Li-ion cell (VIN 2.7 V to 4.2 V, -40 C to 85 C) at loads
of 10 uA to 100 uA. It runs in discontinuous conduction under peak-current pulse-frequency
control. A pulse starts when VFB falls below VREF, the switch current is compared against a
trimmed peak (50 mA nominal) through a 1:1000 sense FET, and each pulse is followed by a fixed
off-time. Every device is a g5v0d10v5 transistor or a kit passive, and the controller runs from
VIN.

```
 board:  VIN ── L 47 uH ──┬── LX ──|>|──┬── VOUT ── Cout 470 nF ── iload
                          │             │
 IP:              power_switch     divider ── vfb ──▶ comparator ◀── vref
                   │ lx, sns ▲ gate                      │ demand
                   ▼         │                           ▼
                sense_amp  gate_driver ◀── on ──── control ◀── ready ── monoflop (off-time)
                                                       ◀── limit ── limit_timer (on-time)
                   │ trip                          ▲
                   └───────────────────────────────┘
 pins:  en, trim_peak[4] ── level_shifter x5 ──▶ (VIN domain)
        range, trim_vout[4] ──▶ divider switches (VCCD levels)
        ibias ──▶ bias ──▶ mirrors, bias_ok
```

The control holds no latch. The gate is on while the off-time timer is ready, no reset is
asserted (trip, the on-time limit, or a low enable), and either the comparator asks for a pulse
or the pulse has already started (held). A reset empties the off-time ramp within a nanosecond,
so ready falls at once and stays low for the whole off-time, and each timer's done is a function
of its ramp voltage. held is set within a few ns through on and demand together, kept by a keeper
that needs over 1 us to act on its 2 pF, and emptied while ready is low. The state of the loop
therefore lives on capacitors that charge at a known rate, and no simulator time step can set
held without demand. doc/failures.rst tells how the first cut's set-reset latch, and later a fast
held, were flipped by time steps.

Every block is drawn as transistors. The power switch and the sense amplifier are laid out in
Magic, and every whole-IP bench simulates their extracted netlists; the other blocks are
simulated as schematics. A real-number SystemVerilog model, run in Verilator, takes its
parameters from block runs at each corner and gives efficiency against load and load steps.
doc/datasheet.rst is the datasheet.

## Results

Transistor figures are from simulations of the extracted power switch and sense amplifier
(Magic, capacitance only, parallel devices merged) with every other block as a schematic; model
figures are marked. signoff labels every whole-IP row "schematic", because the other blocks are
not drawn (listed as layout_row_label). "CI" is the `signoff run` of `bash .ci/run` on a fresh
clone of cef5623 (SIGNOFF PASS for budvib, power_switch and sense_amp, 42.5 minutes on an 8-core
machine); that run then stopped at the pulse count, which cef5623 could not read for the model
bench, and the count is fixed in the next commit. Later commits change only tools/pulse_count.py
with its test, README, doc/ and signoff/pending. "sim" is `signoff sim signoff/budvib.toml BENCH
--corner C` on the same sources. Converter figures are at 9 V and 100 uA with nominal codes and
no mismatch. Mismatch rows give the range over their five samples.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| main_tt, main_corners (VOUT error) | within 6% | +0.060% | +0.323% | -0.213% | CI, converter |
| eff_tt, eff_corners | 65% (tt), 55% | 86.8% | 86.5% | 78.7% | CI, converter |
| startup_time | at most 1.5 ms | 0.27 ms | 0.48 ms | 0.18 ms | CI, converter |
| startup_overshoot | under 5% | 0.18% | 0.10% | 0.23% | CI, converter |
| switch_drain (LX peak) | at most 10.5 V | 9.47 V | 9.57 V | 9.36 V | CI, converter |
| iq | at most 40 uA (tt) | 12.1 uA |  |  | CI, quiescent |
| off_time | at least 1.6 us | 2.19 us | 2.35 us | 1.98 us | CI, off_time |
| sense_delay (extracted core) | at most 40 ns (ss_cold) |  | 30.3 ns |  | CI, sense_delay |
| ipk_trimmed (peak after trim, 5 samples, extracted core) | within 20% | -2.08% to -0.18% | -6.06% to -3.84% | -0.40% to +4.39% | CI, peak |
| vout_untrimmed (both ranges, 10 and 100 uA, 5 samples) | within 6% | -0.04% to +0.78% | +0.24% to +1.10% | -0.32% to +0.49% | CI, trim |
| vout_trimmed (same runs) | within 2% | -0.27% to +0.50% | -0.14% to +0.80% | -0.32% to +0.49% | CI, trim |
| model_agreement (model minus transistors, 100 uA) | within 3 points either way | -0.67 | -1.30 | -0.53 | CI, model |
| ripple (stretch) | under 50 mV | 23.7 mV | | | CI, converter |
| eff_10u_model (stretch, model) | at least 35% | 59.1% | 62.9% | 32.8%, missed | CI, model |

The model bench's transistor transients gave 86.92%, 86.57% and 78.68% at 100 uA, and the model
86.25%, 85.26% and 78.16%. At 10 uA and 85 C the board Schottky's reverse current (21 uA) is twice
the load, which is why the stretch row misses there; it gates nothing and is listed. The
converter pulsed at 9.52 kHz at tt, 11.5 kHz at ss_cold and 9.95 kHz at ff_hot, and the ground of
the IP bounced by 8.3 mV, 3.2 mV and 8.5 mV peak to peak behind its 50 mohm bond. Every gate fall
of every converter, trim, peak and model transient had its reset input. Against the CI run of
51e6ac6 the peak at code 8 is about 2% higher and the efficiency 0.1 to 0.2 points lower, because
the switch is now drawn at L 0.65 (Ron 1.29 ohm against 1.04 ohm at tt).

Rows of the project's own, all met in the CI run of this version:

| Row | Limit | Worst | Where |
|---|---|---|---|
| divider_step_ratio (6 V step over 9 V step) | 0.95 to 1.05 | 0.994 | tt |
| shifter_low_vccd (y high at VIN 4.2 V, VCCD 1.62 V) | at least 3.78 V | 4.20 V | ss_cold |
| shifter_clamp (y low after VCCD steps off) | at most 1000 ns | 290 ns | ss_cold |
| bias_ok_threshold (ibias where bias_ok falls) | 0.2 uA to 0.7 uA | 0.36 uA to 0.44 uA | every corner |
| comparator_kick (on VFB) | at most 0.5 mV | 0.16 mV | tt |
| comparator_hysteresis (at VFB) | at most 2 mV | 1.14 mV | tt |
| comparator_divider_kick (on the divider's tap) | at most 0.5 mV | 0.11 mV | tt |
| comparator_divider_transitions_up, _down | exactly 1 | 1, 1 | tt |
| on_time_limit (limit_timer) | 1.3 us to 6 us | 2.08 us to 3.16 us | every corner |
| limit_timer_repeat (a pulse 20 ns after a limited one, against a fresh one) | at least -2% | +0.43% to +0.67% | every corner |
| limit_timer_idle_current (gate low) | at most 20 nA | 1.06 nA | every corner |
| monoflop_done_current (off-time timer) | at most 20 nA | 0.65 nA | tt |
| shutdown_current (from the cell, en low, no load, VOUT near VIN) | at most 0.1 uA | 6.7 nA, 3.4 nA, 81 nA | every corner |
| start_low_vccd (first pulse after en, VIN 4.2 V, VCCD 1.62 V) | at most 10 us | 5.22 us | ss_cold |
| ibias_loss_gate (gate high after ibias is lost in an on-time) | at most 6 us | 0.55 us | tt, ss_cold |
| ibias_loss_lx | at most 10.5 V | 5.05 V | tt, ss_cold |
| divider_start_* (highest divider node at the start) | at most 12 V | 8.20 V | every whole-IP bench, corner and sample |

The planted faults are caught in CI. tests/faults/divider_bit0_range.patch (bit 0 of the 9 V
trim ladder switched by the wrong range signal) fails divider_step_ratio.
tests/faults/monoflop_ramp_quarter.patch (the off-time timer's ramp capacitor drawn at a quarter
of its area) moves the model's off-time to 0.70 us to 0.79 us and fails off_time at every corner
(sim). tests/faults/sense_source_strap.patch, in the layout, fails LVS of the power switch.
BUDVIB has no clocked logic, so it has no logic fault. The monoflop drew
74 nA once done at ss_cold (sim, 51e6ac6), above the 20 nA that its row asks at tt, because the
ramp takes longer there to reach the threshold where the timer switches off.

## Sense path

The trip current at code 8 has 1.78% one-sigma mismatch at tt and 1.97% at ss_cold over 20
seeds (`make dr1` on this version, schematic), against a 3% budget; the comparator threshold has 1.44 mV and
1.35 mV. Every matched array carries mult beside m, so the kit draws its mismatch as silicon
would. With the four-unit reference diode (this version, sense_delay bench, sim) the static trip
current at code 8 is 48.6 mA at tt, 49.6 mA at ss_cold and 47.6 mA at ff_hot, the current at trip
of a first pulse after 100 us of idle is 50.2 mA, 50.7 mA and 49.4 mA, the sense delay is 21.7 ns,
21.3 ns and 21.5 ns, and the blanking (armed) ends 62 ns, 50 ns and 66 ns after the gate rises.
Against trim_peak code at tt (`make trip-codes`, one-unit diode) the static trip ran from
35.76 mA at code 0 to 59.83 mA at code 15 in even steps of 1.60 mA.
## Drawn core

layout/power_switch.tcl and layout/sense_amp.tcl place the kit's device generators and draw the
wiring of each cell, and `make layout` runs them in Magic into build/layout. Each cell has an
analog configuration of its own (signoff/power_switch.toml, signoff/sense_amp.toml) with the
three corners, in which `signoff run` checks DRC and LVS, extracts capacitance and simulates the
extracted cell. For the whole-IP runs, `make merged` takes Magic's extraction of each cell and
writes it with every group of parallel fingers or unit devices as one instance (m and mult alike,
tools/merge_parallel.py). The switch's 100 fingers then cost one instance, and the sense
amplifier's 302 extracted devices 96, so the extracted core costs the whole-IP runs about what
the schematic did.

- Power switch: one row of 50 fingers of W 20, the sense finger and 50 more, 105.5 um by 42.3 um. The
  sense finger sits at the centroid between the two halves, and its source joins the vss bar on
  a metal 3 stripe of its own at one point (Kelvin). Every drain and source column is metal 1 to
  metal 3 over its length, into lx and vss bars of metal 3 to metal 5, sized for a train of
  on-time-limit pulses (0.55 A peak) against the kit's current-density limits. One guard ring,
  tied to vss, is the only substrate tap.
- Sense amplifier: 199 um by 305 um. The common-gate pair is drawn X A B B A X with dummies, the
  reference diode and the units of both trip legs share one common-centroid block of 6 by 15 units
  with dummies, and the detector (X M M D M M X) and the isolation pair (X A B B A X) are
  symmetric. The detector's bias copy (six units) sits outside the leg block, the wiring of the
  leg block is not mirrored, and the switches, charge dummies and logic are not matched.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| switch_ron (at most 1.5 ohm), extracted, L 0.65 | 1.291 ohm | 1.345 ohm | 1.362 ohm | CI of 3ea6245, power_switch |
| sense_ratio (900 to 1100), extracted, L 0.65 | 1024 | 1031 | 1013 | CI of 3ea6245, power_switch |
| sense_delay, extracted and merged, L 0.65 | 33.4 ns | 30.3 ns | 38.3 ns | CI of 3ea6245, model bench's block runs |
| static trip at code 8, extracted and merged, L 0.65 | 49.84 mA | 49.85 mA | 49.38 mA | CI of 3ea6245, model bench's block runs |
| sense_delay (at most 40 ns at ss_cold), schematic, L 0.5 | 21.7 ns | 21.3 ns | 21.5 ns | sim on 51e6ac6, schematic |
| current at trip after 100 us idle, extracted and merged, L 0.5 | 51.3 mA | 51.5 mA | 51.0 mA | sim on 51e6ac6 |

The extracted wiring is 917 fF in the switch (gate 258 fF, lx 772 fF) and 3,519 fF in the sense
amplifier. That wiring adds 10 ns to 18 ns to the sense delay, most of it on the detector's
output (g1 and g1p, about 0.3 ns a fF), which left the delay at ff_hot within 0.3 ns of the
40 ns that the specification sets at ss_cold alone with the switch at L 0.5 (39.7 ns on 51e6ac6),
and within 1.7 ns at L 0.65. These wiring figures are from the cells at L 0.5. The planted layout fault
(tests/faults/sense_source_strap.patch, the sense finger's source strap left out) is caught by
LVS in the switch's configuration.

Extraction is capacitance only, so the metal resistance of the switch at L 0.5 (51e6ac6) was computed from the drawn
squares and the kit's sheet resistances (metal 1 and 2 0.125 ohm/sq, metal 3 and 4 0.047, metal 5
0.0285, from the kit's Magic technology file). Each column is 1.16 ohm of metal 1 to metal 3 in
parallel, 0.39 ohm for current that enters evenly along it, which gives 7.6 mohm on the drain side
and 7.7 mohm on the source side over all columns. The bars add about 9.9 mohm each, about 17.5
mohm to lx and 17.6 mohm to vss, 35 mohm in all or 3.4% of Ron. Because the sense finger sees
neither, the sense ratio falls by about 3.3% (974, 999 and 954 at tt, ss_cold and ff_hot). The
diffusion contacts add about 64 mohm a side more. A scratch extraction with resistance
(parasitics "rc", not part of the sign-off) gave Ron of 1.32, 1.33 and 1.38 ohm and ratios of 940,
961 and 925, still within the 900 to 1100 of the row.

## Model

model/budvib.sv is a real-number SystemVerilog model of the converter on its board, built by
Verilator (`make model`). It integrates the inductor current and the output capacitor with a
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

The model bench (`model` in signoff/budvib.toml, tools/model_bench.py) takes the model's
parameters at its corner from block runs (tools/model_params.py) and compares the model with a
whole-IP transient in regulation at 9 V and 100 uA, started just below the setpoint.

| Parameter | Block run |
|---|---|
| ron | power_switch bench, Ron at 50 mA |
| ipk, tsense | sense_delay bench, static trip at code 8 and delay of a pulse after 100 us of idle |
| toff, tgate | off_time bench, whole IP (tgate from trip to the gate's fall) |
| tonmax | limit_timer bench, the on-time limit |
| iq, p_aux | quiescent bench, vin pin current, and VCCD and IBIAS power |
| qpulse | off_time bench, vin pin charge a pulse beyond iq |
| clx | lx_cap bench, LX swept from VIN to 9 V with the switch off |
| d_is, d_n, d_rs, d_ileak | schottky_forward bench (fit of 13 points), schottky bench (reverse current at the range's own voltage) |
| ratio, vhyst, rdiv | divider bench at code 8, comparator bench |

`make model-sweep` runs the model bench at each corner, the model over load (1 uA to 300 uA)
and through load steps between 10 uA and 100 uA, and one load step of the whole IP at tt
(benches/load_step.spice) against the model. `make plots` draws the datasheet's curves and the
drawn cells into doc/ from those runs and from a run folder of the converter bench.

`make model-sweep` on the sources of 3ea6245 (model, 9 V, efficiency in percent):

| Load | 1 uA | 3 uA | 10 uA | 30 uA | 100 uA | 300 uA |
|---|---|---|---|---|---|---|
| tt | 14.2 | 32.5 | 59.1 | 77.1 | 86.3 | 89.3 |
| ss_cold | 17.3 | 37.4 | 62.9 | 78.1 | 85.3 | 87.6 |
| ff_hot | 4.8 | 13.1 | 32.9 | 57.6 | 78.2 | 87.1 |

Through a load step from 10 uA to 100 uA or back, the model's output stays within about half its
ripple of its mean before the step at every corner. The transistor run of the step at tt fell to
8.993 V after it, 0.08% of 9 V below the model's lowest point (limit 0.2%, which covers the
comparator offset and delay that the model leaves out), and its pulse rates before and after the
step, 1067 Hz and 9519 Hz, were within 0.21% and 0.20% of the model's (limit 10%, for the peak of
a first pulse after idle, which the model takes from the static trip). All three checks passed.

## Use

    make             # a short whole-IP run in regulation at tt: output error, efficiency, peak, pulse rate
    make converter   # start-up from enable and regulation at tt, with the converter rows' figures
    make layout      # the drawn core into build/layout, and make merged for its extracted netlists
    make test        # pytest, signoff run on each configuration, the switching pulses by bench, signoff/pending
    make reference   # whole IP near regulation against a reltol 1e-4 rerun, at each corner
    make pulses      # switching pulses by bench in the run folders of the last signoff run
    make crossings   # each block's shortest bench at the four crossing corners
    make dr1         # trip current and comparator threshold over 20 mismatch samples
    make trip-codes  # static trip current against trim_peak code at tt
    make review      # the design review's runs: two starting charges, a VCCD step, two high-LX cases
    make trim-tt     # one trim_vout search at tt (runs/long.toml)
    make model       # the real-number model and its testbench, built by Verilator into build/model
    make model-sweep # model bench at each corner, model over load and load steps, one load step on transistors
    make plots       # the datasheet's PNGs in doc/ (needs matplotlib, and KLayout's module in PYTHON_EXE)

Every target but `make test` and `make model`, which `make test` builds, runs outside CI, and
its record is below or in
doc/design_review.rst. The project needs these tools on PATH: `signoff` (the project's
sign-off), ngspice, xschem, magic, Verilator, python3 with numpy and pytest, and the sky130A kit
under PDK_ROOT.
`signoff` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints. .ci/run
installs what is missing and calls `make test`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.7 V to 4.2 V | Controller, gate driver and level-shifter outputs |
| vccd | supply | 1.62 V to 1.98 V | Chip logic supply, feeds the level-shifter inputs and the divider's range inverter |
| vss | ground | 0 | Switch source, controller and substrate |
| lx | inout | up to 10.5 V | Switch drain, to the inductor and the Schottky anode |
| vout | input | 6 V or 9 V | Top of the on-chip divider |
| vref | input | 1.2 V | Reference from outside the IP |
| ibias | input | 1 uA into the pin | Bias current from outside the IP |
| en | input | VCCD logic | High runs the converter |
| range | input | VCCD logic | High selects 9 V, low 6 V; drives the divider's switches directly |
| trim_peak3..0 | input | VCCD logic | Peak current, code 8 is 50 mA, 1.6 mA a code |
| trim_vout3..0 | input | VCCD logic | Output voltage, code 8 is nominal, about 0.67% a code; drives the divider's switches directly |

## Blocks

Each leaf block is a hand-written SPICE subcircuit in blocks/, with a symbol in xschem/. The top
level is the xschem schematic xschem/budvib.sch, kept and edited as an xschem file and netlisted
by tools/netlist_top.sh into build/netlist/budvib.spice (not committed). The IP ground is vss in
every block, symbol, schematic and bench, because ngspice makes a node named gnd its global
ground even as a subcircuit port.

| Block | Ports | Content |
|---|---|---|
| power_switch | lx sns gate vss | 100 fingers of W 20 L 0.65 (two instances of 1000 um, the model's width limit) and a W 2 sense finger |
| sense_amp | vin vss lx sns gate en ib trim3..0 trip armed | Isolation pair, common-gate pair of W 72 L 3, reference diode of four units on 6.25 uA, two trimmed legs of 1.5625 uA units (W 2.5 L 7.5, m with mult), charge dummies on the leg bias, diode current detector, low-threshold and hysteretic inverters, 60 ns blanking (armed) |
| comparator | vin vss inp inn ib en out | NMOS pair with cascodes, clamped first stage, steered hysteresis, output stage |
| monoflop | vin vss run ib vref done | Off-time timer: MIM ramp on a mirror of ib, emptied within 1 ns while run is low; done is the ramp above vref (comparator) and above an empty threshold; the ramp is held at VIN once full, with no current |
| limit_timer | vin vss gate ib limit | On-time limit: MIM ramp held at VIN while the gate is low and discharged through the res_xhigh_po resistor on ib while it is high, threshold near 0.4 VIN and two inverters to limit; 11 transistors, no latch |
| gate_driver | vin vss in gate | Four inverters with a taper of 4 |
| divider | vout vin vccd vss en range trim3..0 vfb | 9 Mohm res_xhigh_po string, one binary res_high_po trim ladder for each range with its switches on the VCCD pins, the 9 V ladder at the ground end of both ranges, an en switch that opens the string in shutdown, off-transistor clamps on the res_xhigh_po nodes |
| control | vin vss en demand trip ready limit on run_off | Static CMOS without a latch: run_off is no trip, limit or low en; on is ready, run_off and (demand or held), held set by on and demand, kept by on through a slow keeper, emptied while ready is low |
| bias | vin vss ibias en ib_cmp ib_sns ib_off bias_ok | NMOS diode, strong-inversion mirrors, bias_ok current comparison |
| level_shifter | vccd vin vss a y | Cross-coupled shifter whose output is held low while VCCD is absent (en and trim_peak3..0) |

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
## Crossings

`make crossings` ran each block's shortest bench once at four crossings of the specification's
ranges (runs/crossings.toml), on the schematic and, for sense_delay, on the extracted core. VCCD takes 1.62 V with the slow process and
1.98 V with the fast one. The start bench also runs a row of its own there, with the first pulse
at each corner's own supplies. Figures are in the order of the corners in the header.

| Bench | Row (limit) | ss, 2.7 V, -40 C, res/cap typical | ff, 2.7 V, 85 C, low | ss, 2.7 V, -40 C, low | ff, 4.2 V, 85 C, high |
|---|---|---|---|---|---|
| level_shifter | shifter_clamp (at most 1000 ns) | 290 ns | 83 ns | 290 ns | 34 ns |
| level_shifter | shifter_low_vccd (at least 3.78 V) | 4.20 V | 4.20 V | 4.20 V | 4.20 V |
| bias | bias_ok_threshold (0.2 uA to 0.7 uA) | 0.517 uA | 0.382 uA | 0.617 uA | 0.232 uA |
| divider | divider_step_ratio (0.95 to 1.05) | 1.0026 | 1.0010 | 1.0035 | 0.9973 |
| comparator | comparator_kick (at most 0.5 mV) | 0.126 mV | 0.129 mV | 0.126 mV | 0.149 mV |
| comparator | comparator_hysteresis (at most 2 mV) | 0.70 mV | 1.66 mV | 0.70 mV | 1.65 mV |
| limit_timer | on_time_limit (1.3 us to 6 us) | 2.46 us | 1.95 us | 1.87 us | 3.50 us |
| monoflop | monoflop_done_current (at most 20 nA) | 0.45 nA | 1.95 nA | 0.45 nA | 3.10 nA |
| start | start_low_vccd (at most 10 us) | 5.16 us | 4.64 us | 5.02 us | 5.05 us |
| start | start_crossing, own supplies (at most 10 us) | 5.05 us | 4.44 us | 5.02 us | 5.07 us |
| sense_delay | sense_delay, extracted core (at most 40 ns) | 32.0 ns | 35.0 ns | 32.2 ns | 39.2 ns |

Every row that ran is met. The limit_timer and monoflop rows ran on 3ff80d8, where the on-time
limit has a timer of its own (limit_timer) and the monoflop is the off-time timer alone. The
monoflop drew 23.1 nA once done at ff, 4.2 V, 85 C with high passives while it served as the
on-time limit too, because that instance's ramp reached its full threshold just before the
bench's window opened; the off-time instance alone draws 3.10 nA there. The divider row ran on
the divider before its switches moved to the VCCD pins (not rerun at the crossings), and the
level shifter, bias and comparator rows on blocks that have not changed since. The start and
sense_delay rows ran on 51e6ac6, with the switch at L 0.5. The closest margins among the rows
met are the sense delay and bias_ok_threshold (0.232 uA against 0.2 uA), both with the fast
process, 4.2 V and high passives.

## Soundness and cost of the whole-IP runs

Every whole-IP figure rests on ngspice's step control, so `make reference` runs 1.2 ms of the
whole IP from 2% below 9 V at 100 uA at each corner, with the project's options (gear at the
default truncation-error factor) and again at reltol 1e-4 in the same session, and compares them
pulse by pulse. The converter, trim and peak measurements also fail on any gate fall that had no
reset input (trip, limit, en_v or bias_ok) in the 30 ns before it.

We count the cost of CI in switching pulses, which are the same on every machine, and compare
CPU only as a ratio of two versions run side by side. `make reference` on 3ea6245's circuits
(cef5623, the same blocks) and on 85c4305 ran at the same time on one 8-core machine, tt and
ss_cold while the tail of a CI run was on it, ff_hot after it:

| Corner | Pulses (reference) | Largest peak difference | Peaks | CPU a pulse | 85c4305 beside it | Ratio |
|---|---|---|---|---|---|---|
| tt | 19 (19) | 0.16% | 52.06 mA to 52.13 mA | 9.03 s | 15.51 s | 0.58 |
| ss_cold | 25 (25) | 0.12% | 50.20 mA to 51.39 mA | 10.90 s | 16.79 s | 0.65 |
| ff_hot | 18 (18) | 0.24% | 52.30 mA to 52.44 mA | 10.61 s | 16.45 s | 0.65 |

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
wider bands. DR-5 (two starting charges, `make review`) agreed within 0.0001% on df78863, the
search code before the divider's ratio moved after enable; it was not rerun since.

## CI time

`bash .ci/run` on a fresh clone of 3ea6245, on this 8-core machine (eight simulations at a time,
one ngspice thread each), with an empty HOME, exited 0 with SIGNOFF PASS for budvib, power_switch
and sense_amp. Its figures are identical to those of the run of cef5623 in the results above.
A third run, of 21d7eb4 (the plots' run note and docs changed since), passed the same way with
every figure identical, in 39 min 38 s and 237 min 15 s of user CPU (a two-core estimate of
119 minutes). A fourth, of 7a870ed (a comment in tools/trim.py changed since), passed the same
way in 35 min 53 s with 205 min 29 s of user CPU (a two-core estimate of 103 minutes) and 1,288
pulses, so the same work varies by about 15% between runs on this machine. Later commits change
only README, doc/ and signoff/pending.

| Figure | This version | 85c4305 |
|---|---|---|
| Wall time | 40 min 44 s | 75 min 50 s |
| User CPU (`time bash .ci/run`, whose installs found every tool present, so nearly all of it is `make test`) | 240 min 36 s | 526 min |
| Two-core estimate (user CPU over two) | 120 min | 263 min |
| Switching pulses | 1,288 (target 1,400) | 1,940 |

The switching pulses by bench, from the run folders (`make pulses`, tools/pulse_count.py):

| Bench | Runs | Pulses | 85c4305 |
|---|---|---|---|
| trim | 60 | 511 | 1,130 |
| converter (from enable) | 3 | 480 | 491 |
| peak | 15 | 149 | 293 |
| planted fault monoflop_ramp_quarter (off_time at three corners) | 3 | 68 | not counted |
| model (transistor transients and whole-IP block runs) | 3 | 42 | about 26 |
| off_time | 3 | 28 | not counted |
| start, ibias_loss, quiescent, shutdown | 9 | 10 | not counted |
| all | 96 | 1,288 | 1,940 and the rest |

The two-core estimate misses its 100 minutes by 3 to 20 minutes over the three runs. By the file times of the run
folders the 60 trim searches took about 112 core-minutes, the three converter runs 75 (23, 33
and 19 minutes at tt, ss_cold and ff_hot), the peak searches 33 and the model benches 9. The
converter runs start from enable, because the start-up rows need them, and their start-up spends
120 to 200 pulses while VOUT is low. The rest of the miss is the CPU a pulse at ss_cold and
ff_hot, 0.65 of 85c4305's against the 0.6 targeted. On this
machine a pulse costs about three times what it did on the machine of the earlier CI records
(15.5 s against 5.6 s at tt for 85c4305 in `make reference`).

## Status

signoff/pending lists every row and part that is not met or not built, with its reason. `make
test` ends with SIGNOFF PASS for budvib, power_switch and sense_amp. The items still open are
the project's own: the CPU a pulse at ss_cold and ff_hot, the two-core estimate of `make test`,
the row labels of the extracted core, the open vout connection (a listed miss) and the stretch
row eff_10u_model at ff_hot.
