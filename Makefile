CONFIG := signoff/krivco.toml
VVP := build/rtl/krivco_cal.vvp
CORE := krivco_pair krivco_tail_dac krivco_bank krivco_core
GDS := $(CORE:%=build/gds/%.gds)
FOLDED := $(CORE:%=build/extracted/%.folded.spice)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl layout extract pictures datasheet cal startup tune comparator model model-sweep tail-fm logic flow crossings check test
.PHONY: help kvco drift ports

all: rtl extract

help:
	@echo 'make cal [CORNER=typical] [BAND=8] [EDGE=0]   one calibration with the FSM, printing its figures'
	@echo 'make startup [CORNER=slow_cold] [BAND=8]     start-up at full code and at the floor code'
	@echo 'make tune [CORNER=typical] [BAND=n]          calibration at band 8, then every band at both ends of vtune'
	@echo 'make comparator                              the comparator bench at typical'
	@echo 'make logic                                   the FSM bench and reset test in Icarus'
	@echo 'make flow                                    the FSM through the OpenROAD flow, timed at slow and fast'
	@echo 'make model                                   the phase-noise model bench at typical'
	@echo 'make check                                   layout, extraction, every signoff configuration, the tests beside them'
	@echo 'make test                                    the Python tests alone'
	@echo 'make rtl | layout | extract | pictures       the FSM build, the drawn GDS, their extraction, the layout PNGs'
	@echo 'make model-sweep                             outside CI: the model at each corner, over offset and tail code'
	@echo 'make tail-fm                                 outside CI: tail-current FM at each corner'
	@echo 'make crossings                               outside CI: short benches at the crossings of the ranges'
	@echo 'make kvco                                    outside CI: KVCO over vtune in every band at typical'
	@echo 'make drift                                   outside CI: frequency over temperature at band 8, code 13'
	@echo 'make ports                                   outside CI: input loads, iref voltage, buffer output, block currents'
	@echo 'make datasheet RUN="..." SWEEP_RUN="..."     outside CI: the tables and curves of doc/datasheet.md'
	@echo 'CORNER takes $(CORNERS), BAND 0 to 15, EDGE 0 (mid vtune), 1 (band 0, vtune high) or 2 (band 15, vtune low).'

# CHOICES OF THE SINGLE BENCHES
# Each is checked before anything is built or simulated.
CORNERS := $(shell awk '/^\[\[/ {corner = ($$0 == "[[corner]]")} corner && /^name *=/ {gsub(/"/, "", $$3); print $$3}' signoff/krivco.limits.toml)
BANDS := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
EDGES := 0 1 2
refuse = $(error $(1)=$($(1)) is not allowed: $(1) takes one of $(2))
choose = $(if $(filter undefined,$(origin $(1))),,$(if $(and $(filter 1,$(words $($(1)))),$(filter $($(1)),$(2))),,$(call refuse,$(1),$(2))))

ifneq ($(filter cal startup tune,$(MAKECMDGOALS)),)
$(call choose,CORNER,$(CORNERS))
$(call choose,BAND,$(BANDS))
$(call choose,EDGE,$(EDGES))
ifeq ($(CORNERS),)
$(error no [[corner]] names read from signoff/krivco.limits.toml)
endif
endif
ifneq ($(and $(filter-out 0,$(EDGE)),$(filter-out undefined,$(origin BAND))),)
$(error EDGE=$(EDGE) sets the band itself (band 0 or 15): give BAND only with EDGE=0)
endif
ifneq ($(and $(filter-out undefined,$(origin EDGE)),$(filter-out cal,$(MAKECMDGOALS))),)
$(error EDGE is a setting of make cal alone)
endif

rtl: $(VVP)

$(VVP): rtl/krivco_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

layout: $(GDS)

$(GDS) &: layout/*.py
	python3 layout/krivco_core.py

# Magic's extraction through signoff, then each set of fingers folded into one device
extract: $(FOLDED)
	python3 -m krivco.tank_caps build/extracted/krivco_core.spice

build/extracted/%.folded.spice: build/gds/%.gds analog/%.spice krivco/fingers.py
	signoff extract -D folded= signoff/$*.toml $*
	python3 -m krivco.fingers build/extracted/$*.spice $@

pictures: layout
	$(PYTHON_EXE) layout/plot.py

# Tables and curves of doc/datasheet.md from the last sign-off run of the whole circuit and the last model sweep;
# RUN and SWEEP_RUN name those runs. Needs matplotlib.
RUN_FOLDER ?= build/signoff/krivco
datasheet:
	test -n "$(RUN)" -a -n "$(SWEEP_RUN)" || \
	  { echo 'usage: make datasheet RUN="the sign-off run" SWEEP_RUN="the model sweep"' >&2; exit 1; }
	python3 -m krivco.datasheet $(RUN_FOLDER) "$(RUN)" $(MODEL_SWEEP) "$(SWEEP_RUN)"

# Each names its corner, band and run folder before and after signoff's own lines
EDGE_0 := mid vtune
EDGE_1 := vtune high
EDGE_2 := vtune low
EDGE_BAND_0 := 8
EDGE_BAND_1 := 0
EDGE_BAND_2 := 15

cal: CORNER ?= typical
cal: EDGE ?= 0
cal: RUN_OUT = build/sim/cal_$(CORNER)_band$(or $(BAND),$(EDGE_BAND_$(EDGE)))_edge$(EDGE)
cal: RUN_WHAT = cal at $(CORNER), band $(or $(BAND),$(EDGE_BAND_$(EDGE))), $(EDGE_$(EDGE)), run folder $(RUN_OUT)
cal: rtl extract
	@echo "start: $(RUN_WHAT)"
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0 --at edge=$(EDGE) $(if $(BAND),--at band=$(BAND)) \
	  --out $(RUN_OUT); status=$$?; echo "ran: $(RUN_WHAT)"; exit $$status

startup: CORNER ?= slow_cold
startup: RUN_OUT = build/sim/startup_$(CORNER)$(if $(BAND),_band$(BAND))
startup: RUN_WHAT = startup at $(CORNER), $(if $(BAND),band $(BAND) at code 31 and at floor code 6,band 8 at code 31 and \
  band 15 at floor code 6), run folder $(RUN_OUT)
startup: rtl extract
	@echo "start: $(RUN_WHAT)"
	signoff sim $(CONFIG) startup --corner $(CORNER) $(if $(BAND),--at band=$(BAND)) --out $(RUN_OUT); status=$$?; \
	echo "ran: $(RUN_WHAT)"; exit $$status

# The tune bench always sweeps every band, so BAND picks the band whose line is printed at the end
tune: CORNER ?= typical
tune: RUN_OUT = build/sim/tune_$(CORNER)
tune: RUN_WHAT = tune at $(CORNER), calibrated at band 8, then bands 0 to 15 at both ends of vtune, run folder $(RUN_OUT)
tune: rtl extract
	@echo "start: $(RUN_WHAT)"
	signoff sim $(CONFIG) tune --corner $(CORNER) --out $(RUN_OUT); status=$$?; echo "ran: $(RUN_WHAT)"; \
	grep -E '^band $(or $(BAND),[0-9]+):' $(RUN_OUT)/spec/tune/$(CORNER)/post.log || status=1; exit $$status

comparator:
	signoff sim $(CONFIG) comparator --corner typical

# FSM's self-checking bench and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner typical

# Stock OpenROAD flow of the FSM into build/flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner typical

model: rtl extract
	signoff sim $(CONFIG) model --corner typical

# Outside CI: the model bench at each corner side by side, then the model over offset and over tail code.
# A missed row does not stop the sweep; a missing parameter file does.
MODEL_SWEEP := build/model_sweep
CODE_STEP ?= 1

# The sweep is written beside the last one and takes its place only when complete.
model-sweep: rtl extract
	rm -rf $(MODEL_SWEEP).new
	pids=; for corner in typical slow_cold fast_hot; do \
	  ( begun=$$(date +%s); echo "$$(date +%T) start model at $$corner"; \
	    signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_SWEEP).new/$$corner > $(MODEL_SWEEP)-$$corner.log 2>&1; \
	    code=$$?; echo "$$(date +%T) end model at $$corner, exit $$code, after $$(( $$(date +%s) - begun )) s"; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || echo "a model run failed or missed a row"; done
	for corner in typical slow_cold fast_hot; do cat $(MODEL_SWEEP)-$$corner.log; done
	begun=$$(date +%s); echo "$$(date +%T) start the sweep over offset and tail code"; \
	python3 -m krivco.model_sweep $(MODEL_SWEEP).new $(CODE_STEP); code=$$?; \
	echo "$$(date +%T) end the sweep, exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	[ $$code = 0 ] || echo "the runs stay in $(MODEL_SWEEP).new; $(MODEL_SWEEP) holds the last complete sweep"; \
	exit $$code
	rm -rf $(MODEL_SWEEP)
	mv $(MODEL_SWEEP).new $(MODEL_SWEEP)
	@echo "model sweep in $(MODEL_SWEEP)"

# Outside CI: the tail-current FM bench at each corner side by side, then each corner's deviation with its phase,
# the modulation frequency and the landing code. TAIL_FM_CORNERS can name fewer corners.
TAIL_FM := build/tail_fm
TAIL_FM_CORNERS ?= typical slow_cold fast_hot

tail-fm: rtl extract
	rm -rf $(TAIL_FM).new
	mkdir -p $(TAIL_FM).new
	pids=; for corner in $(TAIL_FM_CORNERS); do \
	  ( begun=$$(date +%s); echo "$$(date +%T) start tail_fm at $$corner"; \
	    signoff sim $(CONFIG) tail_fm --corner $$corner --samples 0 --out $(TAIL_FM).new/$$corner \
	      > $(TAIL_FM).new/$$corner.log 2>&1; \
	    code=$$?; echo "$$(date +%T) end tail_fm at $$corner, exit $$code, after $$(( $$(date +%s) - begun )) s"; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(TAIL_FM_CORNERS); do \
	  echo "$$corner:"; \
	  grep -sE '^(df_di_mod_mhz_per_ma|df_di_mod_phase_deg|f_mod_mhz|landing_code) =' \
	    $(TAIL_FM).new/$$corner/spec/tail_fm/$$corner/command.log \
	    || { echo "no figures, see $(TAIL_FM).new/$$corner.log"; status=1; }; \
	done; \
	[ $$status = 0 ] || echo "the runs stay in $(TAIL_FM).new; $(TAIL_FM) holds the last complete one"; \
	exit $$status
	rm -rf $(TAIL_FM)
	mv $(TAIL_FM).new $(TAIL_FM)

# Outside CI: KVCO at typical from three tune runs, each holding band 8's landing code and reading every band
# at a pair of vtune points, so six points a band. One run at a time.
KVCO := build/kvco
KVCO_PAIRS := 0.2:1.6 0.48:1.32 0.76:1.04

kvco: rtl extract
	rm -rf $(KVCO).new
	mkdir -p $(KVCO).new
	for pair in $(KVCO_PAIRS); do \
	  low=$${pair%:*}; high=$${pair#*:}; begun=$$(date +%s); \
	  echo "$$(date +%T) start tune at typical, vtune $$low and $$high V, run folder $(KVCO).new/vtune_$$low"; \
	  signoff sim $(CONFIG) tune --corner typical --at tune_low=$$low --at tune_high=$$high \
	    --out $(KVCO).new/vtune_$$low > $(KVCO).new/vtune_$$low.log 2>&1; code=$$?; \
	  echo "$$(date +%T) end tune at vtune $$low and $$high V, exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	  [ $$code = 0 ] || echo "a row missed its limit at these settings, or the run failed: see $(KVCO).new/vtune_$$low.log"; \
	done
	python3 -m krivco.tuning kvco $(KVCO).new $(KVCO_PAIRS)
	rm -rf $(KVCO)
	mv $(KVCO).new $(KVCO)
	@echo "written to $(KVCO)/kvco.txt"

# Outside CI: frequency over temperature at typical process and 1.8 V, at a fixed band and code with no
# calibration, from the start-up bench. One run at a time.
DRIFT := build/drift
DRIFT_BAND ?= 8
DRIFT_CODE ?= 13
DRIFT_TEMPS := -40 -20 27 100

drift: rtl extract
	rm -rf $(DRIFT).new
	mkdir -p $(DRIFT).new
	for temp in $(DRIFT_TEMPS); do \
	  begun=$$(date +%s); \
	  echo "$$(date +%T) start startup at typical, $$temp C, band $(DRIFT_BAND), code $(DRIFT_CODE), run folder $(DRIFT).new/temp_$$temp"; \
	  signoff sim $(CONFIG) startup --corner typical --at temp=$$temp --at band=$(DRIFT_BAND) \
	    --at tail_code=$(DRIFT_CODE) --out $(DRIFT).new/temp_$$temp > $(DRIFT).new/temp_$$temp.log 2>&1; code=$$?; \
	  echo "$$(date +%T) end startup at $$temp C, exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	  [ $$code = 0 ] || echo "a row missed its limit at these settings, or the run failed: see $(DRIFT).new/temp_$$temp.log"; \
	done
	python3 -m krivco.tuning drift $(DRIFT).new $(DRIFT_BAND) $(DRIFT_CODE) $(DRIFT_TEMPS)
	rm -rf $(DRIFT)
	mv $(DRIFT).new $(DRIFT)
	@echo "written to $(DRIFT)/drift.txt"

# Outside CI: the load of vtune and vvar, the voltage of iref, the buffer's output impedance and each block's
# current, from the schematics at rest at each corner. Three small ngspice runs, one at a time.
PORTS := build/ports

ports:
	rm -rf $(PORTS).new
	python3 -m krivco.ports $(PORTS).new
	rm -rf $(PORTS)
	mv $(PORTS).new $(PORTS)
	@echo "written to $(PORTS)/ports.txt"

# Outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: rtl extract
	@echo "$$(date +%T) start crossings"
	begun=$$(date +%s); signoff run crossings/krivco_crossings.toml --only spec -v; code=$$?; \
	echo "$$(date +%T) end crossings, exit $$code, after $$(( $$(date +%s) - begun )) s"; exit $$code

# The whole circuit takes most of the time, so every other configuration, and then the tests, run beside it on two
# cores
OTHERS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

check: rtl extract
	signoff lock
	mkdir -p build/logs
	( begun=$$(date +%s); echo "$$(date +%T) start signoff run $(CONFIG)"; \
	  signoff run $(CONFIG) > build/logs/krivco.log 2>&1; \
	  code=$$?; echo "$$(date +%T) end signoff run $(CONFIG), exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	  exit $$code ) & whole=$$!; \
	status=0; \
	for config in $(OTHERS); do \
	  begun=$$(date +%s); echo "$$(date +%T) start signoff run $$config"; \
	  signoff run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
	  code=$$?; [ $$code = 0 ] || status=1; \
	  echo "$$(date +%T) end signoff run $$config, exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	done; \
	begun=$$(date +%s); echo "$$(date +%T) start tests"; \
	$(MAKE) --no-print-directory test > build/logs/tests.log 2>&1; \
	code=$$?; [ $$code = 0 ] || status=1; \
	echo "$$(date +%T) end tests, exit $$code, after $$(( $$(date +%s) - begun )) s"; \
	wait $$whole || status=1; \
	cat build/logs/krivco.log $(patsubst signoff/%.toml,build/logs/%.log,$(OTHERS)) build/logs/tests.log; \
	exit $$status

test: rtl
	python3 -m pytest -q tests
