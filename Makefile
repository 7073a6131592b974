SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLIST := build/netlist/budvib.spice
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := power_switch sense_amp

.PHONY: all netlist layout merged regulation converter test pytest signoff pulses pending trim-tt peak-tt dr1 crossings reference clean

all: regulation

netlist: $(NETLIST)

$(NETLIST): xschem/budvib.sch $(wildcard xschem/*.sym) xschem/xschemrc tools/netlist_top.sh
	tools/netlist_top.sh

# DRAWN CORE
# Each layout script writes its cell into build/layout. The whole-IP runs simulate each drawn
# cell from Magic's extraction with its parallel fingers and unit devices merged into one
# instance each (m and mult alike, so mismatch draws as for the schematic's arrays).
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	test -s $@

merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds signoff/%.toml blocks/%.spice tools/merge_parallel.py
	signoff extract signoff/$*.toml $*
	mkdir -p build/merged
	$(PYTHON) tools/merge_parallel.py build/extracted/$*.spice $@

# whole IP in regulation at tt, from just above the setpoint, in a few minutes
regulation: netlist merged
	signoff sim runs/regulation.toml regulation --corner tt

# start-up from enable and regulation at tt, with the figures of the converter rows
converter: netlist merged
	signoff sim signoff/budvib.toml converter --corner tt

# trim searches run to the end, outside CI
trim-tt: netlist merged
	signoff sim runs/long.toml trim --corner tt --at vset=9 --at iload=100u --samples 0

peak-tt: netlist merged
	signoff sim signoff/budvib.toml peak --corner tt --samples 0

# design review DR-1: trip current at code 8 and comparator threshold over 20 mismatch samples,
# one corner at a time on two cores; the sigma of itrip_static_ma is the trip current's
dr1: merged
	@status=0; for corner in tt ss_cold; do \
	    signoff sim signoff/budvib.toml sense_delay --corner $$corner --samples 20 -j 2 \
	        --out build/dr1/sense_delay_$$corner || status=1; \
	    signoff sim signoff/budvib.toml comparator --corner $$corner --samples 20 -j 2 \
	        --out build/dr1/comparator_$$corner || status=1; \
	done; exit $$status

# static trip current and sense delay against trim_peak code at tt, outside CI
.PHONY: trip-codes
trip-codes: merged
	signoff sim signoff/budvib.toml sense_delay --corner tt --samples 0 -j 2 \
	    --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --out build/trip_codes

# The review copy of the top for trip_dead, with the control's trip input tied to vss. The test
# fails the rule unless exactly one line of the netlist changed.
TRIP_DEAD := build/netlist/budvib_trip_dead.spice

$(TRIP_DEAD): $(NETLIST)
	sed '/^xcontrol /s/ trip / vss /' $< >$@.new
	test "$$(diff $< $@.new | grep -c '^>')" = 1
	mv $@.new $@

# design review DR-5, DR-7 and DR-8 and the run with the trip dead: whole-IP runs from
# runs/review.toml, outside CI, two simulations at a time. The untrimmed starts lie below the
# -2.5% that VREF 1.17 V gives.
.PHONY: review
review: netlist merged $(TRIP_DEAD)
	@status=0; \
	signoff sim runs/review.toml trim --corner tt --at vset=9 --at iload=10u --at vref=1.17 \
	    --at start_pct=-4,-8 --samples 0 -j 2 --out build/review/dr5 || status=1; \
	signoff sim runs/review.toml dr7_vccd_step --corner tt --out build/review/dr7 || status=1; \
	signoff sim runs/review.toml dr8_trim_high --corner ss_cold --samples 5 -j 2 \
	    --out build/review/dr8_trim_high || status=1; \
	signoff sim runs/review.toml dr8_open_vout --corner tt --out build/review/dr8_open_vout || status=1; \
	signoff sim runs/review.toml trip_dead --corner tt,ss_cold,ff_hot --at code_vout=8,14 -j 2 \
	    --out build/review/trip_dead || status=1; \
	exit $$status

# each block's shortest bench at the crossing corners of runs/crossings.toml, outside CI
CROSSING_CORNERS := ss_cold_rc_typ,ff_hot_low_vin,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := level_shifter bias divider comparator monoflop limit_timer sense_delay start

crossings: netlist merged
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    echo "== crossings $$bench"; \
	    signoff sim runs/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 2 || status=1; \
	done; exit $$status

# RESISTANCE EXTRACTION
# Both drawn cells extracted with resistance in scratch configurations (tools/rc_configs.py), outside
# the sign-off, which extracts capacitance only. The sense ratio and the sense delay gate as in the
# sign-off; Ron and the figures added at every corner are printed and gate nothing. The sense
# amplifier's run takes the switch's resistive extraction in place of its schematic, so its
# trip current and sense delay see both cells' wiring resistance. Beside them are the figures of the
# last sign-off run of each cell, which must be on record.
.PHONY: rc
rc: layout
	$(PYTHON) tools/rc_configs.py --out build/rc
	@status=0; for cell in power_switch sense_amp; do \
	    signoff run build/rc/$${cell}_rc.toml -v || status=1; \
	done; \
	for run in power_switch_rc power_switch sense_amp_rc sense_amp; do \
	    if test -f build/signoff/$$run/spec/values.csv; then \
	        echo "== $$run"; cat build/signoff/$$run/spec/values.csv; \
	    else echo "== $$run: no run on record (signoff run signoff/$$run.toml)" >&2; status=1; fi; \
	done; exit $$status

# whole IP near regulation, the project's options against reltol 1e-4, at the three corners, outside CI
reference: netlist merged
	signoff sim runs/reference.toml reference --corner tt,ss_cold,ff_hot -j 3

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout merged model
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# switching pulses of the whole-IP runs of the last signoff run, by bench
pulses:
	@echo "== switching pulses"; $(PYTHON) tools/pulse_count.py build/signoff/budvib

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: netlist pytest signoff pulses pending

clean:
	rm -rf build

# REAL-NUMBER MODEL
# The Verilator runtime is compiled without optimisation, because it takes most of the build time
# and a model run is only milliseconds.
.PHONY: model

MODEL_SOURCE ?= model
MODEL_BUILD ?= build/model
MODEL_FLAGS := --binary --no-timing -j 1 -MAKEFLAGS "OPT_GLOBAL=-O0 OPT_SLOW=-O0 OPT_FAST=-O1"

model: $(MODEL_BUILD)/budvib $(MODEL_BUILD)/budvib_tb

$(MODEL_BUILD)/budvib: $(MODEL_SOURCE)/budvib.sv
$(MODEL_BUILD)/budvib_tb: $(MODEL_SOURCE)/budvib.sv $(MODEL_SOURCE)/budvib_tb.sv

$(MODEL_BUILD)/budvib $(MODEL_BUILD)/budvib_tb:
	mkdir -p $@.obj
	verilator $(MODEL_FLAGS) --Mdir $@.obj --top-module $(notdir $@) -o $(abspath $@) $^ \
	    >$@.log 2>&1 || (cat $@.log; exit 1)

# PLOTS
# PNGs in doc/ from the runs' own folders, outside CI. The plots need matplotlib (python3 -m pip
# install matplotlib), and the pictures of the drawn cells need KLayout's Python module, which
# PYTHON_EXE must have. A missing folder fails the target and names the target that makes it.
.PHONY: plots layout-png converter-runs divider-codes

MODEL_RUNS ?= build/model_sweep
CONVERTER_RUNS ?= build/converter
TRIP_CODES ?= build/trip_codes
DIVIDER_CODES ?= build/divider_codes
PLOTS_OUT ?= doc

plots: layout-png
	$(PYTHON) tools/plots.py draw --model-runs $(MODEL_RUNS) --converter-runs $(CONVERTER_RUNS) \
	    --trip-codes $(TRIP_CODES) --divider-codes $(DIVIDER_CODES) --out $(PLOTS_OUT)

layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py $(DRAWN:%=build/layout/%.gds) --out $(PLOTS_OUT)

# the converter bench at the three corners on two cores, 15 to 30 minutes of one core a corner
converter-runs: netlist merged
	signoff sim signoff/budvib.toml converter --corner tt,ss_cold,ff_hot -j 2 --out $(CONVERTER_RUNS)

# the divider bench at tt with its output kept at every trim_vout code
divider-codes:
	mkdir -p build/dev
	$(PYTHON) tools/plots.py divider-config >build/dev/divider_codes.toml
	signoff sim build/dev/divider_codes.toml divider_codes --corner tt --out $(DIVIDER_CODES)

# MODEL SWEEP
# The model bench at the three corners, the model over load and through load steps from its
# parameters, and a transistor load step at tt against the model, outside CI.
.PHONY: model-sweep

model-sweep: netlist merged model
	$(PYTHON) tools/model_sweep.py --out $(MODEL_RUNS)
