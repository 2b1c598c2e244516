PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/grisar_sequencer.sv rtl/grisar_cosim.sv

.PHONY: all rtl layout schematic plots test unit signoff typical crossings adc_cal_trtol1 ratio_neighbours clean

all: rtl

rtl: build/rtl/grisar_cosim

build/rtl/grisar_cosim: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# One Magic script a block, run from the project's root; each writes build/gds/BLOCK.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/gds/grisar_analog.gds: $(filter-out build/gds/grisar_analog.gds,$(LAYOUTS))

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1 || (tail -20 build/gds/$*.log; exit 1)
	test -s $@

# The schematics as grisar_schematic.toml simulates them: each block's spice file with the estimated
# wire loads of spice/wire_loads/ put in before its .ends. A drawn block's spice file carries no wire
# loads itself, because LVS compares it with the layout and refuses an ideal capacitor.
LOADED_CELLS := trim_array comparator grisar_analog
PLAIN_CELLS := sampler serial_dac
SCHEMATICS := $(patsubst %,build/schematic/%.spice,$(LOADED_CELLS) $(PLAIN_CELLS))

schematic: $(SCHEMATICS)

$(LOADED_CELLS:%=build/schematic/%.spice): build/schematic/%.spice: spice/%.spice spice/wire_loads/%.spice
	mkdir -p build/schematic
	test $$(grep -c '^\.ends' $<) -eq 1
	awk -v loads=spice/wire_loads/$*.spice '/^\.ends/ { while ((getline line < loads) > 0) print line } { print }' $< > $@

$(PLAIN_CELLS:%=build/schematic/%.spice): build/schematic/%.spice: spice/%.spice
	mkdir -p build/schematic
	cp $< $@

# The committed plots: the layout from the built GDS, the model curves from a model bench run folder
# (for example RUN=build/signoff/grisar/spec/model/typ_1p20V_27C LABEL="CI run of 649f317").
plots: layout
	$(PYTHON) doc/plots/plot_layout.py
	test -n "$(RUN)" || (echo "RUN= names the model bench's run folder"; exit 1)
	$(PYTHON) doc/plots/plot_model.py $(RUN) "$(LABEL)"

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the limits file is included by grisar.toml.
# grisar.toml holds most of the simulation, so it starts first on every core, and the configurations
# of the drawn blocks and the schematic calibration run beside it on two more; its output follows theirs.
# All of them run even when one fails, and the target fails at the end naming each
# configuration whose run did not end in SIGNOFF PASS.
SMALL_CONFIGS := $(filter-out signoff/grisar.toml %.limits.toml,$(CONFIGS))
signoff: rtl layout schematic
	@mkdir -p build/logs; failed=""; \
	signoff run signoff/grisar.toml > build/logs/grisar.log 2>&1 & main=$$!; \
	for config in $(SMALL_CONFIGS); do \
	  echo "signoff run $$config (started $$(date -u +%H:%M:%S))"; signoff run -j 2 $$config || failed="$$failed $$config"; done; \
	echo "the configurations beside grisar ended $$(date -u +%H:%M:%S)"; \
	wait $$main || failed="$$failed signoff/grisar.toml"; \
	echo "signoff run signoff/grisar.toml (ended $$(date -u +%H:%M:%S))"; cat build/logs/grisar.log; \
	if [ -n "$$failed" ]; then echo "signoff failed for:$$failed"; exit 1; fi

test: unit signoff

typical: rtl
	signoff sim signoff/grisar.toml adc_cal --corner typ_1p20V_27C

# The shortest bench of each block at the crossings of the specification's ranges, outside CI.
CROSSING_BENCHES := hold_droop hold_moving dac_reload swap_test comparator_decision comparator_noise comparator_cap
CROSSING_CORNERS := cross_ss_m40C_1p32V,cross_ff_85C_1p08V,cross_ss_passives_bcs,cross_ff_passives_wcs
crossings: rtl
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 --out build/crossings

# adc_cal at typ_1p20V_27C with the trtol of 1 that ngspice imposes on XSPICE decks, outside CI, for the
# side-by-side with the deck's xtrtol=14 (doc/design_notes/solver_options.md).
build/adc_cal_trtol1.sp: bench/adc_cal.sp
	mkdir -p build
	test $$(grep -c '^\.option xtrtol=' $<) -eq 1
	grep -v '^\.option xtrtol=' $< > $@

adc_cal_trtol1: rtl build/adc_cal_trtol1.sp
	signoff sim bench/adc_cal_trtol1.toml adc_cal_trtol1 --corner typ_1p20V_27C --out build/adc_cal_trtol1

# The trimmed ratio at the codes either side of the found one, every mismatch sample, outside CI.
ratio_neighbours: rtl layout
	signoff sim bench/ratio_neighbours.toml ratio_neighbours --out build/ratio_neighbours

clean:
	rm -rf build
