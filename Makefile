# Kadwell build: netlists, logic image, generated bench files, tests, sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := unit_array binary_array trim_dac steer latch_driver clk_buf bias_gen \
         comp_preamp comp_latch sense_pair out_load
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic generated check-generated test signoff stopped-clock clean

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
	cd benches && for bench in whole settle startup stopped_clock; do \
		tclsh make_stimulus.tcl $$bench > $${bench}_stimulus.spice || exit 1; done
	cd tests/cases && tclsh make_cases.tcl

check-generated:
	@mkdir -p build/generated/xschem
	cp xschem/make_cells.tcl build/generated/xschem/
	cd build/generated/xschem && tclsh make_cells.tcl
	for sheet in build/generated/xschem/*.sch; do cmp $$sheet xschem/$$(basename $$sheet) || exit 1; done
	cd spice && tclsh make_analog.tcl > ../build/generated/kadwell_analog.spice
	cmp build/generated/kadwell_analog.spice spice/kadwell_analog.spice
	cd benches && for bench in whole settle startup stopped_clock; do \
		tclsh make_stimulus.tcl $$bench > ../build/generated/$${bench}_stimulus.spice || exit 1; \
		cmp ../build/generated/$${bench}_stimulus.spice $${bench}_stimulus.spice || exit 1; done

# Measurement code tests; the last line is "N passed, N failed"
test:
	tclsh tests/all.tcl

# Outputs held with the clock stopped high, then low, at tt; about 20 minutes,
# outside CI
stopped-clock: netlists
	@mkdir -p build/stopped_clock
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n' \
		> build/stopped_clock/header.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/stopped_clock/.spiceinit
	cat $(NETLISTS) > build/stopped_clock/cells.spice
	cp benches/stopped_clock.sp build/stopped_clock/
	cd build/stopped_clock && ngspice -b stopped_clock.sp > run.log 2>&1
	SIGNOFF_DIR=build/stopped_clock tclsh benches/stopped_clock_post.tcl

# Every sign-off configuration, whole, with its run time
signoff: all
	@status=0; for config in $(CONFIGS); do \
		begin=$$(date +%s); signoff run $$config || status=1; \
		echo "$$config took $$(( $$(date +%s) - begin )) s"; done; exit $$status

clean:
	rm -rf build
