CONFIG := signoff/krivco.toml
VVP := build/rtl/krivco_cal.vvp
CORE := krivco_pair krivco_tail_dac krivco_bank
GDS := $(CORE:%=build/gds/%.gds)
FOLDED := $(CORE:%=build/extracted/%.folded.spice)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl layout extract pictures datasheet cal startup tune comparator model model-sweep tail-fm logic flow crossings check test

all: rtl extract

rtl: $(VVP)

$(VVP): rtl/krivco_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

layout: $(GDS)

$(GDS) &: layout/*.py
	python3 layout/krivco_core.py

# Magic's extraction through signoff, then each set of fingers folded into one device
extract: $(FOLDED)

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

cal: rtl extract
	signoff sim $(CONFIG) cal --corner typical --samples 0 --at edge=0

startup: rtl extract
	signoff sim $(CONFIG) startup --corner slow_cold

tune: rtl extract
	signoff sim $(CONFIG) tune --corner typical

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

model-sweep: rtl extract
	rm -rf $(MODEL_SWEEP)
	pids=; for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_SWEEP)/$$corner > $(MODEL_SWEEP)-$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || echo "a model run failed or missed a row"; done
	for corner in typical slow_cold fast_hot; do cat $(MODEL_SWEEP)-$$corner.log; done
	python3 -m krivco.model_sweep $(MODEL_SWEEP) $(CODE_STEP)

# Outside CI: the tail-current FM bench at each corner side by side, then each corner's deviation with its phase,
# the modulation frequency and the landing code. TAIL_FM_CORNERS can name fewer corners.
TAIL_FM := build/tail_fm
TAIL_FM_CORNERS ?= typical slow_cold fast_hot

tail-fm: rtl extract
	rm -rf $(TAIL_FM)
	mkdir -p $(TAIL_FM)
	pids=; for corner in $(TAIL_FM_CORNERS); do \
	  signoff sim $(CONFIG) tail_fm --corner $$corner --samples 0 --out $(TAIL_FM)/$$corner \
	    > $(TAIL_FM)/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(TAIL_FM_CORNERS); do \
	  echo "$$corner:"; \
	  grep -sE '^(df_di_mod_mhz_per_ma|df_di_mod_phase_deg|f_mod_mhz|landing_code) =' \
	    $(TAIL_FM)/$$corner/spec/tail_fm/$$corner/command.log \
	    || { echo "no figures, see $(TAIL_FM)/$$corner.log"; status=1; }; \
	done; \
	exit $$status

# Outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: rtl extract
	signoff run crossings/krivco_crossings.toml --only spec -v

# The whole circuit takes most of the time, so every other configuration runs beside it on two cores
OTHERS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

check: rtl extract
	signoff lock
	mkdir -p build/logs
	signoff run $(CONFIG) > build/logs/krivco.log 2>&1 & whole=$$!; \
	status=0; \
	for config in $(OTHERS); do \
	  signoff run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$whole || status=1; \
	cat build/logs/krivco.log $(patsubst signoff/%.toml,build/logs/%.log,$(OTHERS)); \
	exit $$status
	$(MAKE) test

test: rtl
	python3 -m pytest -q tests
