# Kadwell build: netlists, logic image, generated bench files, tests, sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := unit_array binary_array trim_dac steer latch_driver clk_buf bias_gen \
         comp_preamp comp_latch sense_pair out_load
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic generated check-generated test signoff crossings dc-hold clean

all: netlists logic check-generated

# Leaf netlists from the xschem sheets
netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/spice $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# Icarus image that d_cosim loads
logic: build/logic/kadwell_cosim

build/logic/kadwell_cosim: rtl/kadwell_cosim.sv rtl/kadwell_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Generated netlist and stimuli, committed beside their generators
generated:
	cd xschem && tclsh make_cells.tcl
	cd spice && tclsh make_analog.tcl > kadwell_analog.spice
	cd benches && for bench in whole settle startup; do \
		tclsh make_stimulus.tcl $$bench > $${bench}_stimulus.spice || exit 1; done
	cd tests/cases && tclsh make_cases.tcl

check-generated:
	@mkdir -p build/generated/xschem
	cp xschem/make_cells.tcl build/generated/xschem/
	cd build/generated/xschem && tclsh make_cells.tcl
	for sheet in build/generated/xschem/*.sch; do cmp $$sheet xschem/$$(basename $$sheet) || exit 1; done
	cd spice && tclsh make_analog.tcl > ../build/generated/kadwell_analog.spice
	cmp build/generated/kadwell_analog.spice spice/kadwell_analog.spice
	cd benches && for bench in whole settle startup; do \
		tclsh make_stimulus.tcl $$bench > ../build/generated/$${bench}_stimulus.spice || exit 1; \
		cmp ../build/generated/$${bench}_stimulus.spice $${bench}_stimulus.spice || exit 1; done

# Measurement code tests; the last line is "N passed, N failed"
test:
	tclsh tests/all.tcl

# Every sign-off configuration, whole, with its run time
signoff: all
	@status=0; for config in $(CONFIGS); do \
		begin=$$(date +%s); signoff run $$config || status=1; \
		echo "$$config took $$(( $$(date +%s) - begin )) s"; done; exit $$status

# Runs outside CI, recorded in doc/crossings.rst and doc/failures.rst

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_rlow ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := trim settle startup stability comparator
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 2 \
			--out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1; \
		echo "$$bench $$corner: $$(grep -E '^(row|$$bench )' build/crossings/$$bench-$$corner.log | tr '\n' ' ')"; \
		done; done

# DC points held twice as long, first sample at tt, against the CI figure
dc-hold: all
	KADWELL_DC_HOLD=4 signoff sim signoff/kadwell.toml calibration --corner tt --samples 2 --out build/dc_hold

clean:
	rm -rf build
