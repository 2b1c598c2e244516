PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/grisar_sequencer.sv rtl/grisar_cosim.sv

.PHONY: all rtl test unit signoff typical crossings clean

all: rtl

rtl: build/rtl/grisar_cosim

build/rtl/grisar_cosim: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the limits file is included by grisar.toml.
signoff: rtl
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config; done

test: unit signoff

typical: rtl
	signoff sim signoff/grisar.toml adc_cal --corner typ_1p20V_27C

# The shortest bench of each block at the crossings of the specification's ranges, outside CI.
CROSSING_BENCHES := hold_droop dac_reload swap_test comparator_decision comparator_noise comparator_cap
CROSSING_CORNERS := cross_ss_m40C_1p32V,cross_ff_85C_1p08V,cross_ss_passives_bcs,cross_ff_passives_wcs
crossings: rtl
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 --out build/crossings

clean:
	rm -rf build
