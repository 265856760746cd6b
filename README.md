# Kadwell

Kadwell is a 10-bit, 100 MS/s segmented current-steering DAC on SKY130 with
1.8 V devices. It is the transmit waveform source of an ultrasonic flow-meter
and parking-sensor chip. The four MSBs drive 15 thermometer-coded unary PMOS
cells of 64 LSB, the six LSBs drive binary cells of 1 to 32 LSB, and each
unary cell carries a 4-bit trim DAC that a start-up calibration sets. The
outputs are two pseudo-differential currents of 1 mA full scale into on-chip
500 ohm loads.

```
 code[9:0] clk en start                                  iref (20 uA in)
     |      |   |    |                                        |
 +---v------v---v----v----------+                      +------v------+
 | kadwell_logic (SystemVerilog) |  en ---------------->|  bias_gen   |-- vbp, vbc
 | input and output registers,   |                      +-------------+
 | thermometer decoder, code     |-- trim[59:0], ped_on -> 15 x trim_dac
 | gate, calibration sequencer,  |                      +-------------------------+
 | SAR, 60 trim registers        |                      | unit_array (15 cells)   |
 +--+----------+-----------+-----+                      | binary_array (1..32 LSB |
    | d_unary  | d_bin     | cal_sel, cal_bin           |   and the reference LSB)|
 +--v----------v-----------v-----+  switch gates        | 21 x steer              |
 | 22 x latch_driver, clk_buf    |--------------------->+---+------+------+------+
 +-------------------------------+                          |      |      |
                                                         outp   outn   sense_pair
 comp_en, comp_az, comp_fire --> comp_preamp -> comp_latch <-- cal_a, cal_b (2 x 8 kohm)
 cal_done <-- logic <-- comp_out                          500 ohm loads on outp, outn
```

At start-up each unary cell in turn is switched onto cal_a, and the binary
segment plus one reference LSB onto cal_b. A 4-bit successive search of 4
cycles a bit sets the cell's trim so that it ends on the code whose current
is the largest that does not exceed the reference. A 0.25 LSB pedestal switched on at the end
centres the residual. The 15 cells take 240 cycles, after which cal_done rises
and the code reaches the switches. No code reaches the switches before
cal_done.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 100 MHz sample clock |
| code[9:0] | in | straight binary, sampled on the rising clock edge |
| en | in | high powers the bias and releases the logic reset, low aborts everything |
| start | in | a rising edge starts or restarts calibration |
| iref | in | 20 uA into the pin, pin voltage 0.5 to 1.0 V |
| outp, outn | out | 0 to 1 mA into the on-chip 500 ohm loads |
| cal_done | out | high once every unary cell is trimmed |

## Results

doc/datasheet.rst holds every figure of the specification at each corner,
with its limit, its source (model, schematic or extracted layout) and its
run, and the plots of DNL, full-scale settling and the model's spectrum. All
of them come from one run of `.ci/run` on a fresh clone of commit 964c2af
with an empty HOME (`signoff run` whole on signoff/kadwell.toml and
signoff/unit_array.toml), which exited 0 with SIGNOFF OPEN for kadwell and
SIGNOFF PASS for the unit array. `signoff run signoff/kadwell.toml` took
2185 s and the unit array 8 s, and the whole `.ci/run` 37 minutes on 8 cores
(255 CPU minutes); each calibration run took 10 to 15 minutes of a loaded
core (4.5 to 8 for its logic deck and 5 to 7 for its DC-point deck). The
test line was "137 passed, 0 failed". The earlier CI runs of f4bb059 and
c94d629, before the last changes to the benches' shared code and the model's
solver, gave the same value for every row.

Four rows are not met and stand in signoff/pending with their best figures:
output_sum (2.27 LSB at ff against 1 LSB), search_error (1.07 steps in one ff
sample against 1), settle_fullscale (9.16 ns at ss, 125 C against 8 ns) and
the project's comp_offset_mv (0.58 mV in one ff sample against 0.4 mV). Every
other row is met, among them dnl_msb (at most 0.42 LSB), model_agreement (at
most 0.053 LSB), cal_cycles (240), sfdr (at least 66.4 dBc on the model),
power (3.46 mW) and the logic's slack (0.288 ns setup, 0.224 ns hold, no
routing violation).

The unit array is DRC clean (Magic and KLayout) and LVS matched in its own
configuration. All four planted faults were caught in that CI run: the
swapped trim bits fail trim_steps, the SAR sign fault fails the logic bench,
the layout source on a neighbour's cascode fails LVS in the unit array's
configuration, and the standard-threshold cascode diode, which leaves the
unary cascodes in triode, fails the project row unary_rout on the model
bench. That fault does not move the model's sfdr (R32 in
doc/design_review.rst).

Conversion error, output sum and pre-calibration movement are read once a
cycle, 0.5 ns before the falling clock edge that moves the drivers, so they
measure settled currents. Settling and glitch area are read from the full
waveform. Runs outside CI are recorded in doc/crossings.rst (crossings of the
specification's ranges) and doc/failures.rst (stopped clock, design runs).

## Using it

The project needs the `signoff` command, which judges every row of the
specification on the project's benches at the typical, slow and fast corners.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending, which lists each figure not
met yet with its best value and each part not built yet.

The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem
with the SKY130 PDK under $PDK_ROOT, Magic and Netgen, KLayout (for the layout
picture), Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under
$FLOW_HOME, ImageMagick (only for `make plots`), Tcl 8.6 and GNU make.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists and the logic image from source, then runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the tests of the measurement code and of the model's DC levels, ending with "N passed, N failed" |
| `make flow` | takes the logic through the OpenROAD flow into build/flow, as the flow bench does (about 5 minutes on one thread) |
| `make model` | compiles the real-number model with the logic, as the model bench does |
| `make noise` | the .noise estimate of the sense nodes and the comparator at tt, 125 C (about 20 s) |
| `make plots` | the datasheet's plots in doc/ from the folders of a signoff run (ImageMagick's `magick` converts them) |
| `make layout`, `make extract` | draw the unit array in Magic into build/layout and merge its extracted devices |
| `make crossings`, `make stopped-clock`, `make dc-hold` | runs outside CI: the crossings, the outputs with the clock stopped, the DC points held twice as long |

`make generated` retypes the generated files (the leaf schematics from
xschem/make_cells.tcl, spice/kadwell_analog.spice from spice/make_analog.tcl,
the bench stimuli from benches/make_stimulus.tcl), and `make check-generated`
checks that the committed copies are current.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, drawn, and the generator of the regular ones |
| layout/ | the Magic Tcl of the unit array, its extraction merge and its picture |
| spice/ | the analog core wiring, the core with the logic, the logic's d_cosim subcircuit |
| rtl/ | the logic and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the analog core |
| tb/ | the logic testbench around the model, the model's testbench with the logic, the model's DC points |
| benches/ | ngspice decks and the Tcl command benches |
| flow/ | the logic's OpenROAD flow: its script, ORFS configuration, SDC and hooks |
| scripts/ | measurement code (DNL, conversion error, settling, glitch area, spread) and the reading of the flow's reports |
| tests/ | tests of the measurement code and of the model's DC levels, own test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failure notes, crossing runs |
