# Kadwell build: netlists, logic image, generated bench files, tests, sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := unit_array binary_array trim_dac steer steer_bin latch_driver clk_buf bias_gen \
         switch_rail comp_preamp comp_latch sense_pair out_load
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic model flow generated check-generated test signoff crossings dc-hold stopped-clock noise plots clean layout extract

all: netlists logic model check-generated layout extract

# Leaf netlists from the xschem sheets
netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/spice $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# The unit array drawn in Magic (DRC on the way, area printed); Magic reads and
# writes only in build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
UNIT_GDS := build/layout/unit_array.gds
UNIT_MERGED := build/layout/unit_array_merged.spice

layout: $(UNIT_GDS)

$(UNIT_GDS): layout/unit_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/unit_array.tcl > build/layout/magic.log 2>&1 \
		|| { cat build/layout/magic.log; exit 1; }
	@grep -E '^(area|drc errors):' build/layout/magic.log
	@grep -q '^drc errors: 0$$' build/layout/magic.log

# Its own extraction: Magic's capacitance-only netlist (signoff extract with no
# own extraction), with each cell's parallel units merged back into one device
extract: $(UNIT_MERGED)

$(UNIT_MERGED): $(UNIT_GDS) build/spice/unit_array.spice layout/merge_extracted.tcl
	signoff extract signoff/unit_array.toml unit_array -D own= \
		--to build/layout/magic --out build/layout/extract
	tclsh layout/merge_extracted.tcl build/layout/magic/unit_array.spice \
		build/spice/unit_array.spice $@

# Picture of the drawn array
doc/unit_array.png: $(UNIT_GDS) layout/unit_array_png.py
	$(PYTHON_EXE) layout/unit_array_png.py $(UNIT_GDS) \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

# Icarus image that d_cosim loads
logic: build/logic/kadwell_cosim

build/logic/kadwell_cosim: rtl/kadwell_cosim.sv rtl/kadwell_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# The real-number model with the logic, as the model bench compiles it
model: build/model/kadwell_model_tb

build/model/kadwell_model_tb: rtl/kadwell_logic.sv model/kadwell_model.sv tb/kadwell_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# OpenROAD flow of the logic into build/flow, as the flow bench runs it; about
# 5 minutes on one thread
FLOW_HOME ?= /opt/orfs/flow
flow:
	PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) tclsh flow/flow.tcl build/flow

# Generated netlist and stimuli, committed beside their generators
generated:
	cd xschem && tclsh make_cells.tcl
	cd spice && tclsh make_analog.tcl > kadwell_analog.spice
	cd benches && for bench in whole settle startup stopped_clock; do \
		tclsh make_stimulus.tcl $$bench > $${bench}_stimulus.spice || exit 1; done
	cd tests/cases && tclsh make_cases.tcl

check-generated:
	@rm -rf build/generated/xschem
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

# Noise estimate of the sense nodes and the comparator preamplifier at tt,
# 1.8 V, 125 C from .noise, for the datasheet; about 15 s, outside CI
noise: netlists $(UNIT_MERGED)
	PDK_ROOT=$(PDK_ROOT) tclsh benches/noise.tcl

# Datasheet plots into doc/ from the folders of signoff runs (a whole run by
# default, or the --out folders of signoff sim), and the model's sine spectrum
# when SPECTRUM names a file of bin and dBFS
PLOT_RUN ?= build/signoff/kadwell
CALIBRATION_RUN ?= $(PLOT_RUN)
SETTLE_RUN ?= $(PLOT_RUN)
SPECTRUM ?=
SPECTRUM_LABEL ?= worst corner
plots:
	tclsh scripts/plots.tcl dnl doc/dnl_msb.png $(CALIBRATION_RUN)
	tclsh scripts/plots.tcl settle doc/settle_fullscale.png $(SETTLE_RUN)
	@if [ -n "$(SPECTRUM)" ]; then \
		tclsh scripts/plots.tcl spectrum doc/sine_spectrum.png $(SPECTRUM) "$(SPECTRUM_LABEL)"; \
	else echo "no SPECTRUM file given, so doc/sine_spectrum.png was not made"; fi

# Every sign-off configuration, whole, with its wall and CPU time; the CPU
# time counts every process that signoff ran
signoff: all
	@status=0; for config in $(CONFIGS); do \
		/usr/bin/time -f "$$config took %e s wall, %U s user and %S s system CPU" \
			signoff run $$config || status=1; done; exit $$status

# Runs outside CI, recorded in doc/crossings.rst and doc/failures.rst

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_rlow ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot
# Nominal runs, except the comparator, whose offset needs mismatch
CROSSING_BENCHES := trim settle startup stability comparator
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		samples=0; [ $$bench = comparator ] && samples=2; \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples $$samples \
			--out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1; \
		echo "$$bench $$corner: $$(grep -E '^(row|$$bench )' build/crossings/$$bench-$$corner.log | tr '\n' ' ')"; \
		done; done

# DC points held twice as long, first sample at tt, against the CI figure
dc-hold: all
	KADWELL_DC_HOLD=4 signoff sim signoff/kadwell.toml calibration --corner tt --samples 2 --out build/dc_hold

clean:
	rm -rf build
