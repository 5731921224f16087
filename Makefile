CONFIG := signoff/krivco.toml
VVP := build/rtl/krivco_cal.vvp

.PHONY: all rtl cal startup tune comparator check test

all: rtl

rtl: $(VVP)

$(VVP): rtl/krivco_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

cal: rtl
	signoff sim $(CONFIG) cal --corner typical

startup: rtl
	signoff sim $(CONFIG) startup --corner slow_cold

tune: rtl
	signoff sim $(CONFIG) tune --corner typical

comparator:
	signoff sim $(CONFIG) comparator --corner typical

check: rtl
	signoff lock
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	$(MAKE) test

test:
	python3 -m pytest -q tests
