# Kadwell

Kadwell is a 10-bit, 100 MS/s segmented current-steering DAC on SKY130 with
1.8 V devices. It is the transmit waveform source of an ultrasonic flow-meter
and parking-sensor chip. The four MSBs drive 15 thermometer-coded unary PMOS
cells of 64 LSB, the six LSBs drive binary cells of 1 to 32 LSB, and each
unary cell carries a 4-bit trim DAC that a start-up calibration sets. The
outputs are two pseudo-differential currents of 1 mA full scale into on-chip
500 ohm loads.

A cell is a pfet_01v8 source, one compact lvt cascode and three lvt steering
switches (outp, outn and the calibration node). The switches' on level is a
rail vsw that follows a copy of the output top less one switch Vsg, so the on
switch, the cascode and the source stay saturated up to the top of the swing
and a cell's cascode drain does not move with the output or the code.

```
 code[9:0] clk en start                                  iref (20 uA in)
     |      |   |    |                                        |
 +---v------v---v----v----------+                      +------v------+
 | kadwell_logic (SystemVerilog) |  en ---------------->|  bias_gen   |-- vbp, vbc
 | input and output registers,   |                      | switch_rail |-- vsw
 | thermometer decoder, code     |                      +-------------+
 | gate, calibration sequencer,  |-- trim[59:0], ped_on -> 15 x trim_dac
 | SAR, 60 trim registers        |                      +-------------------------+
 +--+----------+-----------+-----+                      | unit_array (15 cells,   |
    | d_unary  | d_bin     | cal_sel, cal_bin           |   drawn and extracted)  |
 +--v----------v-----------v-----+  switch gates        | binary_array (1..32 LSB |
 | 22 x latch_driver, clk_buf    |--------------------->|   and the reference LSB)|
 | (pull-downs on vsw)           |                      | 21 x steer, steer_bin   |
 +-------------------------------+                      +---+------+------+------+
                                                            |      |      |
                                                         outp   outn   sense_pair
 comp_en, comp_az, comp_fire --> comp_preamp -> comp_latch <-- cal_a, cal_b (2 x 8 kohm)
 cal_done <-- logic <-- comp_out                          500 ohm loads on outp, outn
```

## Results

| Row | Limit | Worst figure | Met | Source and bench |
|---|---|---|---|---|
| function_typical | at most 1 LSB | 0.1577 LSB (tt) | met | extracted array, whole |
| function_corners | at most 1 LSB | 0.1607 LSB (ff) | met | extracted array, whole |
| output_sum | at most 1 LSB | 0.5507 LSB (ff) | met | extracted array, whole |
| precal_blocking | at most 0.5 LSB | 0.0041 LSB (ff) | met | extracted array, whole |
| dnl_msb | at most 0.5 LSB | 0.3772 LSB (ff sample 1) | met | extracted array, calibration |
| dnl_msb_untrimmed | printed | 1.918 LSB (ss sample 5) | - | extracted array, calibration |
| model_agreement | at most 0.1 LSB | 0.0545 LSB (ss sample 2) | met | model against extracted array, calibration |
| search_cycles | at most 16 cycles | 16 cycles (tt sample 1) | met | extracted array, calibration |
| search_error | at most 1 step | 1.149 steps (tt sample 2) | **not met** | extracted array, calibration |
| cal_cycles | at most 240 cycles | 240 cycles (tt sample 1) | met | model with the logic, model |
| settle_fullscale | at most 8 ns | 7.256 ns (ss, 1.7 V, -40 C) | met | extracted array, settle |
| settle_midscale | at most 8 ns | 3.295 ns (ss, 1.7 V, 125 C) | met | extracted array, settle |
| glitch | at most 5 pVs, stretch | 2.648 pVs (ss) | met | extracted array, settle |
| sfdr | at least 58 dBc | 64.24 dBc (tt sample 1) | met | model, model bench |
| power | at most 5 mW | 4.288 mW (tt) | met | extracted array, power |
| startup | at most 2000 ns | 216.6 ns (ff) | met | extracted array, startup |
| bias_stability | at least 45 deg | 73.8 deg (tt) | met | schematic, stability |
| area_unit_array | printed | 17,619 um2 (bounding box) | - | layout, unit_array |
| logic_bench | at most 0 failures | 0 failures | met | logic in Icarus, logic bench |
| logic_reset | at most 0 outputs | 0 outputs | met | logic in Icarus, logic bench |
| logic_setup | at least 0 ns | 0.2875 ns | met | routed logic, flow bench |
| logic_hold | at least 0 ns | 0.2239 ns | met | routed logic, flow bench |
| logic_route | at most 0 violations | 0 violations | met | routed logic, flow bench |
| trim_steps | at most 0.25 LSB | 0.0729 LSB (ss) | met | extracted array, trim |
| headroom_mv | at least 50 mV | 71.3 mV (fs, 1.7 V, 125 C, resistors high) | met | extracted array, headroom |
| comp_offset_mv | at most 0.4 mV | 0.5837 mV (ff sample 4) | **not met** | schematic, comparator |
| feedthrough | at most 0.1 LSB | 0.059 LSB (ff) | met | extracted array, settle |
| unary_rout | at least 20 Mohm | 65.15 Mohm (ff sample 2) | met | extracted array, model bench block runs |
| cell_spread | at most 3.75 LSB | 1.415 LSB (ss sample 1) | met | extracted array alone, unit_array configuration |

Every figure comes from the CI run of 875aba6: `.ci/run` on a fresh clone
with an empty HOME and the shared lock beside it, 23 minutes on 8 cores
(signoff/kadwell.toml 1345 s wall and 165 CPU minutes, signoff/unit_array.toml
8 s), with the test line "144 passed, 0 failed". The CI run of 35b4d99 gave the
same figures in 175 CPU minutes, and that of 51e4273, before the MSB points
were read with the clock stopped, took 150 on the same 8 cores.
signoff/unit_array.toml ended SIGNOFF PASS and signoff/kadwell.toml SIGNOFF
OPEN, with only the two spec rows on signoff/pending failing. All four planted faults were caught: the
swapped trim bits fail trim_steps, the cascode diode with W and L swapped
fails headroom_mv, the SAR sign fault fails the logic bench, and the source
wired to a neighbour's s track fails LVS in the unit array's configuration.
"Extracted array" means that the unit array is its extracted layout and every
other block its schematic. The conversion error, output sum and
pre-calibration movement are read once a cycle, 0.5 ns before the falling
clock edge that moves the drivers; settling and glitch area from the full
waveform. Feedthrough is the peak deviation of v(outp) - v(outn) from its
settled level with code 0 or 1023 held; one output alone moves more. The
whole bench also prints the output sum's drift over the ten cycles after
cal_done (0.41 to 0.53 LSB) and its largest step at a code change (0.09 to
0.22 LSB).

Two rows stay open in signoff/pending with their figures: search_error, which
counts a one-code miss in nominal 0.5 LSB steps (R36 in
doc/design_review.rst), and the project's comp_offset_mv. Full-scale settling
misses at the crossing ff, 1.7 V, 125 C, resistors high (11.0 ns,
doc/crossings.rst), which signoff/pending lists as
settle_fullscale_crossing. doc/datasheet.rst has every figure at each corner
and its plots.

## Calibration

At start-up each unary cell in turn is switched onto cal_a, and the binary
segment plus one reference LSB onto cal_b. A 4-bit successive search of 4
cycles a bit sets the cell's trim so that it ends on the code whose current
is the largest that does not exceed the reference. A 0.25 LSB pedestal switched on at the end
centres the residual. The 15 cells take 240 cycles, after which cal_done rises
and the code reaches the switches. No code reaches the switches before
cal_done. The trims hold for the temperature and supply at which calibration
ran and do not follow them, so give start a new edge once the temperature has
moved; dnl_msb is judged with trims found at the same corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 100 MHz sample clock |
| code[9:0] | in | straight binary, sampled on the rising clock edge |
| en | in | high powers the bias and releases the logic reset, low aborts everything; the cells stop conducting only with the reference current off too |
| start | in | a rising edge starts or restarts calibration |
| iref | in | 20 uA into the pin, pin voltage 0.5 to 1.0 V while en is high |
| outp, outn | out | 0 to 1 mA into the on-chip 500 ohm loads |
| cal_done | out | high once every unary cell is trimmed |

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
