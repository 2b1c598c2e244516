PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/grisar_sequencer.sv rtl/grisar_cosim.sv

.PHONY: all rtl test unit signoff typical clean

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

clean:
	rm -rf build
