# brimdll build, benches and tests

CELLS := refbuf injmux csinv biasgen selpd cpump tspc23 retime outbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt
LOCK_RUN := build/signoff/brimdll.sim.lock/spec/lock/$(CORNER)
LATE_OUT := build/signoff/lock-late-$(CORNER)
PYTHON_READY := build/python.stamp

.PHONY: all netlist lock lock-late tuning divider test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

# Python packages the benches and tests import, installed on first use
$(PYTHON_READY): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	@mkdir -p $(@D) && touch $@

# xschem wants a ~/.xschem folder, and parallel runs need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# one bench at one corner while designing
# signoff sim exits 1 while a row is missed; the plot is still made, then that status returned
lock: netlist $(PYTHON_READY)
	status=0; signoff sim signoff/brimdll.toml lock --corner $(CORNER) || status=$$?; \
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/lock_$(CORNER).png && exit $$status

# the lock bench from the other side: ring fast, reference late
lock-late: netlist $(PYTHON_READY)
	status=0; LOCK_SIDE=late signoff sim signoff/brimdll.toml lock --corner $(CORNER) \
	  --out $(LATE_OUT) || status=$$?; \
	$(PYTHON) benches/plot_lock.py $(LATE_OUT)/spec/lock/$(CORNER) build/lock_late_$(CORNER).png \
	  && exit $$status

# Lock at the ends of the range, 3.2 GHz (N = 16, 200 MHz) and 4.8 GHz (N = 19, 252.63 MHz),
# about 25 to 35 minutes each at tt; make -j2 lock-ends runs both side by side
.PHONY: lock-ends lock-3g2 lock-4g8 lock-r2
lock-ends: lock-3g2 lock-4g8

lock-3g2: netlist $(PYTHON_READY)
	LOCK_NDIV=16 LOCK_FREF_MHZ=200 signoff sim signoff/brimdll.toml lock --corner $(CORNER) \
	  --out build/signoff/lock-3g2-$(CORNER)

lock-4g8: netlist $(PYTHON_READY)
	LOCK_NDIV=19 LOCK_FREF_MHZ=252.63 signoff sim signoff/brimdll.toml lock --corner $(CORNER) \
	  --out build/signoff/lock-4g8-$(CORNER)

# the closed loop whose first window opens 20 ps after REF falls, 64 reference cycles
lock-r2: netlist $(PYTHON_READY)
	LOCK_SIDE=fall LOCK_CYCLES=64 signoff sim signoff/brimdll.toml lock --corner $(CORNER) \
	  --out build/signoff/lock-r2-$(CORNER)

tuning divider: netlist $(PYTHON_READY)
	signoff sim signoff/brimdll.toml $@ --corner $(CORNER)

# The divider bench's count, then the highest input at which N = 16 and 19 still count, by
# bisection over 6 to 12 GHz from the zeros start. No row judges it, so it is recorded and not
# run in CI.
.PHONY: divider-fmax
divider-fmax: netlist $(PYTHON_READY)
	DIVIDER_SEARCH=1 signoff sim signoff/brimdll.toml divider --corner $(CORNER) \
	  --out build/signoff/divider-fmax-$(CORNER)

# the logic bench runs every parameter set in Icarus and Verilator, so no corner is given
.PHONY: logic
logic:
	signoff sim signoff/brimdll.toml logic

pytest: $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

signoff: netlist $(PYTHON_READY)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build

# phase noise by source at the typical corner (about 2 minutes), an estimate from the
# schematic's simulated sensitivities and device noise
.PHONY: phase-noise
phase-noise: netlist $(PYTHON_READY)
	$(PYTHON) model/noise.py --corner tt --plot doc/phase_noise_tt.png

# the model bench and the compare bench at one corner, each in its own folder
.PHONY: model compare
model compare: netlist $(PYTHON_READY)
	signoff sim signoff/brimdll.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# The committed parameter sets are the model bench's fresh fits at tt, ss and ff, one corner
# after another (about 8 minutes each). A missed row still leaves its fit, so only a run that
# wrote no parameter set stops make.
FIT_CORNERS := tt ss ff
.PHONY: fit
fit: netlist $(PYTHON_READY)
	@for corner in $(FIT_CORNERS); do \
	  signoff sim signoff/brimdll.toml model --corner $$corner --out build/signoff/fit-$$corner; \
	  cp build/signoff/fit-$$corner/spec/model/$$corner/params.svh model/params/$$corner.svh || exit 1; \
	done

# The select-window bench's tuning points and the offset bench's placement are searches that print
# no row, so each corner's result is committed in benches/points and the bench starts from it
# while its own runs repeat the committed ones (it searches again when they don't). These targets
# run the bench with the search made and commit what it found, about 12 and 9 CPU-minutes at tt.
# A missed row still leaves the points, so only a run that wrote none stops make.
.PHONY: selwindow-points offset-placement
selwindow-points: netlist $(PYTHON_READY)
	rm -rf build/signoff/selwindow-points-$(CORNER)
	SELWINDOW_TUNE=1 signoff sim signoff/brimdll.toml selwindow --corner $(CORNER) \
	  --out build/signoff/selwindow-points-$(CORNER); \
	cp build/signoff/selwindow-points-$(CORNER)/spec/selwindow/$(CORNER)/points.json \
	  benches/points/selwindow_$(CORNER).json

offset-placement: netlist $(PYTHON_READY)
	rm -rf build/signoff/offset-placement-$(CORNER)
	OFFSET_PLACE=1 signoff sim signoff/brimdll.toml offset --corner $(CORNER) \
	  --out build/signoff/offset-placement-$(CORNER); \
	cp build/signoff/offset-placement-$(CORNER)/spec/offset/$(CORNER)/placement.json \
	  benches/points/offset_$(CORNER).json

# The doubled-wire study: every transistor bench at tt, ss and ff with wscale = 2, then
# doc/wire_loads.csv against the 1x figures of a whole sign-off run (make test writes them).
# Each run leaves its exit status and time in build/wires/BENCH-CORNER.status and make goes
# on past a missed row or a crash; the table tells the two apart. The lock and ripple runs come
# first because they are the longest. Not part of CI: about 2.5 hours with make -j2 wires.
WIRE_BENCHES := lock ripple tuning divider duty model compare selwindow offset
WIRE_CORNERS := tt ss ff
WIRE_REFERENCE ?= build/signoff/brimdll
WIRE_RUNS := $(foreach bench,$(WIRE_BENCHES),$(WIRE_CORNERS:%=build/wires/$(bench)-%.status))
WIRE_SOURCES := $(NETLISTS) $(wildcard spice/*.spice model/params/*.svh) \
  $(filter-out benches/power_blocks.sp,$(wildcard benches/*.sp)) \
  $(patsubst %,benches/%.py,$(filter-out compare,$(WIRE_BENCHES))) \
  $(wildcard model/*.py model/*.sv model/decks/*.sp rtl/*.sv) \
  $(filter-out $(addprefix src/brimdll/,fins.py firmware_log.py flowreports.py supplysplit.py \
    tuningruns.py),$(wildcard src/brimdll/*.py)) signoff/brimdll.toml signoff/brimdll.limits.toml

.PHONY: wires
wires: $(WIRE_RUNS)
	$(PYTHON) benches/wires_table.py --reference $(WIRE_REFERENCE) --runs build/wires \
	  --out doc/wire_loads.csv

build/wires/%.status: $(WIRE_SOURCES) $(PYTHON_READY)
	@mkdir -p $(@D)
	started=$$(date +%s); status=0; \
	signoff sim signoff/brimdll.toml $(firstword $(subst -, ,$*)) \
	  --corner $(lastword $(subst -, ,$*)) --at wscale=2 --out build/wires/$* || status=$$?; \
	echo "exit=$$status seconds=$$(( $$(date +%s) - started ))" > $@

# the C bring-up code through Verilator against the logic and the model at every parameter set
# (about a minute), so no corner is given
.PHONY: firmware
firmware:
	signoff sim signoff/brimdll.toml firmware --out build/signoff/firmware

# The datasheet's figures and tables: the tuning bench at tt, ss and ff with its gain runs
# (TUNING_GAIN) and the tuning curves, power by block at tt (a top run in lock with each leaf
# cell on its own supply source, started from the tt tuning run's corner header), the fin count,
# the lock and phase-noise plots by their own targets, and the logic's layout by the flow
# target. Not part of CI. The tuning runs take 3.5 to 5 minutes each, the power run 3.5 to 6.5,
# the flow 4 on three cores and make lock 20 to 30; make -j3 datasheet took 41 minutes and 52
# CPU-minutes in a fresh clone beside a CI run.
DATASHEET_CORNERS := tt ss ff
DATASHEET_TUNING := $(DATASHEET_CORNERS:%=build/signoff/datasheet-tuning-%.done)

# a layout picture that the flow did not leave stops the datasheet
.PHONY: datasheet
datasheet: flow lock phase-noise doc/tuning_curves.png doc/datasheet_power.csv doc/datasheet_fins.csv
	@test -s doc/logic_layout.png || { echo "datasheet: make flow left no doc/logic_layout.png"; exit 1; }

build/signoff/datasheet-tuning-%.done: $(NETLISTS) $(PYTHON_READY)
	TUNING_GAIN=1 signoff sim signoff/brimdll.toml tuning --corner $* \
	  --out build/signoff/datasheet-tuning-$*
	touch $@

doc/tuning_curves.png: $(DATASHEET_TUNING) benches/plot_tuning.py
	$(PYTHON) benches/plot_tuning.py \
	  $(foreach corner,$(DATASHEET_CORNERS),$(corner)=build/signoff/datasheet-tuning-$(corner)/spec/tuning/$(corner)) \
	  --out $@

doc/datasheet_power.csv: build/signoff/datasheet-tuning-tt.done benches/power_blocks.py benches/power_blocks.sp
	$(PYTHON) benches/power_blocks.py --header build/signoff/datasheet-tuning-tt/spec/tuning/tt/header.spice \
	  --out build/datasheet/power-tt --csv $@

doc/datasheet_fins.csv: $(NETLISTS) $(wildcard spice/*.spice) benches/fins.py $(PYTHON_READY)
	$(PYTHON) benches/fins.py --out $@

# The logic's OpenROAD flow bench (about 5 minutes on 3 cores), then the routed layout's picture
# that the bench draws. A missed row still leaves the picture, so it is copied before the
# status is returned.
.PHONY: flow
flow:
	rm -rf build/signoff/flow
	status=0; signoff sim signoff/brimdll.toml flow --out build/signoff/flow || status=$$?; \
	cp build/signoff/flow/spec/flow/tt/logic_layout.png doc/logic_layout.png && exit $$status
