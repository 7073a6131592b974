# BUDVIB

BUDVIB is a boost converter IP on SKY130 for a radio front-end chip. It makes the 9 V (or 6 V)
bias of an off-chip varactor bank from a Li-ion cell (VIN 2.7 V to 4.2 V, -40 C to 85 C) at loads
of 10 uA to 100 uA. It runs in discontinuous conduction under peak-current pulse-frequency
control. A pulse starts when VFB falls below VREF, the switch current is compared against a
trimmed peak (50 mA nominal) through a 1:1000 sense FET, and each pulse is followed by a fixed
off-time, or with the zcd pin high by an off-time that ends at zero inductor current. Every device is a g5v0d10v5 transistor or a kit passive, and the controller runs from
VIN.

```
 board:  VIN ── L 47 uH ──┬── LX ──|>|──┬── VOUT ── Cout 470 nF ── iload
                          │             │
 IP:              power_switch     divider ── vfb ──▶ comparator ◀── vref
                   │ lx, sns ▲ gate                      │ demand
                   ▼         │                           ▼
                sense_amp  gate_driver ◀── on ──── control ◀── ready ── monoflop (off-time)
                                                       ◀── limit ── limit_timer (on-time)
                                                       ◀── zero ─── zcd (on lx, zcd pin high)
                   │ trip                          ▲
                   └───────────────────────────────┘
 pins:  en, trim_peak[4], zcd ── level_shifter x6 ──▶ (VIN domain)
        range, trim_vout[4] ──▶ divider switches (VCCD levels)
        ibias ──▶ bias ──▶ mirrors, bias_ok
```

The control holds no latch: its state lives on the timer ramps and on a slow held node, so no
simulator time step can flip it (doc/design.rst). Every block is drawn as transistors on the kit.
The power switch and the sense amplifier are laid out in Magic, and every whole-IP bench
simulates their extracted netlists; the other blocks are simulated as schematics. A real-number
SystemVerilog model, run in Verilator, takes its parameters from block runs at each corner and
gives efficiency against load and load steps.

| Document | Content |
|---|---|
| doc/datasheet.rst | Pins, operating conditions, characteristics, trim procedure, board parts, curves |
| doc/design.rst | The control, the blocks and their ports, departures from the architecture, the model |
| doc/verification.rst | Rows of the project's own, sense path, model runs, crossings, soundness and cost, CI time |
| doc/design_review.rst | The design review's failing cases, fixes and runs |
| doc/failures.rst | Design failures met, with cause and fix |

## Results

Whole-IP figures are transistor simulations with the extracted power switch and sense amplifier
(Magic, capacitance only, parallel devices merged) and every other block as a schematic; model
figures are marked. signoff labels every whole-IP row "schematic", because the other blocks are
not drawn (listed as layout_row_label). "CI" is the `signoff run` of `bash .ci/run` on a fresh
clone of 0ac78f6 (SIGNOFF PASS for budvib, power_switch and sense_amp). The CI run of 482b777,
which adds the zero-current mode, passed the same way, with the rows without mismatch within 0.13
point of these and the mismatch rows further apart, likely from other draws (doc/verification.rst). Converter figures are at
9 V and 100 uA with nominal codes and no mismatch. Mismatch rows give the range over their five
samples. The rows of the project's own and the run records are in doc/verification.rst.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| main_tt, main_corners (VOUT error) | within 6% | +0.056% | +0.320% | -0.219% | CI, converter |
| eff_tt, eff_corners | 65% (tt), 55% | 86.9% | 86.6% | 78.6% | CI, converter |
| startup_time | at most 1.5 ms | 0.28 ms | 0.48 ms | 0.19 ms | CI, converter |
| startup_overshoot | under 5% | 0.12% | 0.12% | 0.23% | CI, converter |
| switch_drain (LX peak) | at most 10.5 V | 9.46 V | 9.58 V | 9.36 V | CI, converter |
| iq | at most 40 uA (tt) | 12.1 uA |  |  | CI, quiescent |
| off_time | at least 1.6 us | 2.18 us | 2.35 us | 1.98 us | CI, off_time |
| sense_delay (extracted core) | at most 40 ns (ss_cold) |  | 21.9 ns |  | CI, sense_delay |
| ipk_trimmed (peak after trim, 5 samples, extracted core) | within 20% | -0.14% to +1.16% | -3.98% to -3.20% | +1.16% to +3.70% | CI, peak |
| vout_untrimmed (both ranges, 10 and 100 uA, 5 samples) | within 6% | +0.10% to +0.63% | +0.35% to +0.97% | -0.18% to +0.31% | CI, trim |
| vout_trimmed (same runs) | within 2% | -0.32% to +0.63% | -0.06% to +0.97% | -0.18% to +0.31% | CI, trim |
| model_agreement (model minus transistors, 100 uA) | within 3 points either way | -0.69 | -1.24 | -0.26 | CI, model |
| ripple (stretch) | under 50 mV | 23.0 mV | | | CI, converter |
| eff_10u_model (stretch, model) | at least 35% | 59.1% | 62.9% | 32.9%, missed | CI, model |

The lowest LX in the converter runs, where the ring after demagnetisation swings below ground,
is -0.46 V, -0.66 V and -0.00 V at tt, ss_cold and ff_hot (CI, converter). At 10 uA and 85 C the
board Schottky's reverse current (21 uA) is twice the load, which is why the stretch row misses
there. It gates nothing and is listed.

## Drawn core

layout/power_switch.tcl and layout/sense_amp.tcl place the kit's device generators and draw each
wire by hand, and `make layout` runs them in Magic into build/layout. Each cell has an analog
configuration of its own (signoff/power_switch.toml, signoff/sense_amp.toml), in which `signoff
run` checks DRC and LVS, extracts capacitance and simulates the extracted cell at the three
corners. For the whole-IP runs, `make merged` writes Magic's extraction with every group of
parallel fingers or unit devices as one instance (tools/merge_parallel.py), so the extracted core
costs the whole-IP runs about what the schematic did.

| Cell | Size | Area | Extracted wiring |
|---|---|---|---|
| power_switch | 109.3 um by 42.3 um | 4,622 um² | 982 fF |
| sense_amp | 250.8 um by 98.5 um | 24,695 um² | 2,552 fF |

- Power switch: one row of 50 fingers of W 20 L 0.65, the sense finger and 50 more. The sense
  finger (W 2) sits at the centroid between three dummy gates on each side at the row's pitch, so
  it has the diffusion length of an inner finger, and its source and drain contacts have the
  density that a shared switch column gives each finger. Its source joins the vss bar at one
  point on a metal 3 stripe of its own (Kelvin). A p+ ring to vss and, outside it, an n-well ring
  to vin surround the row. The p+ ring reaches the vss pin by its own via stack, away from the
  source stripes. Every column is metal 1 to metal 3 over its length, into lx and vss bars of
  metal 3 to metal 5.
- Sense amplifier: drawn in the order of the trip path. The isolation pair (X A B B A X, drains
  on lx) sits in a ring of its own under the common-gate pair (X A B B A X), each isolation unit
  under its common-gate unit, so na and nb are two equal bars (0.5 um wide, 30 um long, six vias
  each). The detector (X M M D M M X) has its logic right above it. The reference diode and both
  trip legs share a common-centroid array of four rows. A p+ ring surrounds the cell.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| switch_ron (at most 1.5 ohm), capacitance only | 1.291 ohm | 1.345 ohm | 1.362 ohm | CI, power_switch |
| sense_ratio (900 to 1100), capacitance only | 1024 | 1031 | 1013 | CI, power_switch |
| sense_bin (0.99 to 1.05), schematic devices | 1.024 | 1.031 | 1.013 | CI, power_switch |
| Ron with resistance | 1.533 ohm | 1.589 ohm | 1.604 ohm | `make rc` on e301b35 |
| sense ratio with resistance (900 to 1100) | 965 | 973 | 958 | `make rc` on e301b35 |
| sense delay, merged core | 22.5 ns | 21.9 ns | 24.3 ns | CI, model bench's block runs |
| static trip at code 8, merged core | 49.74 mA | 49.75 mA | 49.27 mA | CI, model bench's block runs |

The sense delay is 22.5 ns to 24.8 ns at the four crossings of `make crossings` (sim on
482b777), under the 30 ns that we target with the specification's 40 ns at ss_cold. The planted layout fault (the sense finger's source
strap left out) is caught by LVS in the switch's configuration.

The sense ratio departs from 1000 by the kit's fit of W 20 against W 2, which fall in different
model bins (row sense_bin). The sign-off extracts capacitance only, so `make rc` extracts both
cells with resistance in scratch configurations. There Ron rises by about 0.24 ohm, mostly in the
diffusion contacts, and the sense ratio falls by about 6% and stays within 900 to 1100, because
the sense finger's contacts are drawn at the density that a shared switch column gives each
finger. doc/verification.rst reconciles these figures with the hand count. Ron with resistance
is above the 1.5 ohm of switch_ron, which the sign-off holds on the capacitance-only extraction,
and is listed in signoff/pending.

![power switch](doc/power_switch_layout.png)
![sense amplifier](doc/sense_amp_layout.png)

## Use

    make             # a short whole-IP run in regulation at tt: output error, efficiency, peak, pulse rate
    make converter   # start-up from enable and regulation at tt, with the converter rows' figures
    make layout      # the drawn core into build/layout, and make merged for its extracted netlists
    make test        # pytest, signoff run on each configuration, the switching pulses by bench, signoff/pending
    make rc          # both drawn cells extracted with resistance, beside the sign-off's figures
    make reference   # whole IP near regulation against a reltol 1e-4 rerun, at each corner
    make pulses      # switching pulses by bench in the run folders of the last signoff run
    make crossings   # each block's shortest bench at the four crossing corners
    make dr1         # trip current and comparator threshold over 20 mismatch samples
    make trip-codes  # static trip current against trim_peak code at tt
    make review      # the design review's runs
    make trim-tt     # one trim_vout search at tt (runs/long.toml)
    make model       # the real-number model and its testbench, built by Verilator into build/model
    make model-sweep # model bench at each corner, model over load and load steps, one load step on transistors
    make plots       # the datasheet's PNGs in doc/ (needs matplotlib, and KLayout's module in PYTHON_EXE)

Every target but `make test` and `make model`, which `make test` builds, runs outside CI. The
project needs these tools on PATH: `signoff` (the project's sign-off), ngspice, xschem, magic,
Verilator, python3 with numpy and pytest, and the sky130A kit under PDK_ROOT. `signoff` prints a
verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which `make test` prints. .ci/run installs what is
missing and calls `make test`.

## Status

signoff/pending lists every row and part that is not met or not built, with its reason, and `make
test` prints it. `make test` ends with SIGNOFF PASS for budvib, power_switch and sense_amp. The
items still open are the project's own: the CPU a pulse at ss_cold and ff_hot, the two-core
estimate of `make test` (107 and 129 minutes in the CI runs of 0ac78f6 and 482b777, on a
machine shared with other simulations, against 100), the row labels of the extracted core, Ron with resistance, the open
vout connection (a listed miss) and the stretch row eff_10u_model at ff_hot. The whole-IP
efficiency's dependence on the benches' time step is listed as eff_timestep.

The last CI run, `time bash .ci/run` on a fresh clone of 6b60939 with an empty HOME (its installs
found every tool present, so nearly all of it is `make test`), on an 8-core machine with nothing
else running: SIGNOFF PASS for all three configurations. The CPU time depends on the machine's
speed per core, which differs about 2.5 times between machines here; the pulse count does not.

| Figure | 6b60939 |
|---|---|
| Cores | 8 |
| Wall time | 17 min 17 s |
| User CPU | 105 min 27 s |
| Two-core estimate (user CPU over two) | 53 min (limit 100) |
| Switching pulses by bench | trim 490, converter 494, peak 141, monoflop fault 68, model 43, off_time 28, zcd_regulation 20, start 6, ibias_loss 4; 1,294 in all |

The zero-current mode (zcd pin) is a first cut: its detector, its block rows and the rows
zcd_regulation, zcd_dcm and zcd_lx_max at the three corners are built and met in the CI run of
482b777 (output error +0.056%, +0.320% and -0.082%, positive turn-on current at most 0.12% of the
peak, LX at most 9.57 V), and the model has the mode. Its other rows, its planted fault, the redrawn top schematic, its review and its datasheet
pages are listed in signoff/pending under zcd_.
