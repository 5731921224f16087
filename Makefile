CONFIG := signoff/krivco.toml
VVP := build/rtl/krivco_cal.vvp
GDS := build/gds/krivco_pair.gds build/gds/krivco_tail_dac.gds build/gds/krivco_bank.gds
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl layout pictures cal startup tune comparator crossings check test

all: rtl layout

rtl: $(VVP)

$(VVP): rtl/krivco_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

layout: $(GDS)

$(GDS) &: layout/*.py
	python3 layout/krivco_core.py

pictures: layout
	$(PYTHON_EXE) layout/plot.py

cal: rtl layout
	signoff sim $(CONFIG) cal --corner typical --samples 0 --at edge=0

startup: rtl layout
	signoff sim $(CONFIG) startup --corner slow_cold

tune: rtl layout
	signoff sim $(CONFIG) tune --corner typical

comparator:
	signoff sim $(CONFIG) comparator --corner typical

# Outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: rtl layout
	signoff run crossings/krivco_crossings.toml --only spec -v

check: rtl layout
	signoff lock
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	$(MAKE) test

test:
	python3 -m pytest -q tests
