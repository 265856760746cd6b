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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit
7d9fa44 with an empty HOME (`signoff run` whole on signoff/kadwell.toml and
signoff/unit_array.toml), which exited 0 with SIGNOFF OPEN for kadwell and
SIGNOFF PASS for the unit array. The CI run of d024ff2, which set the
same trtol in the decks themselves, gave the same values. The unit array is
the drawn and extracted layout (capacitance only, its units merged back into
the schematic's devices); every other block is its schematic. signoff's own table (spec/table.md) says
"on the schematic" for every row, but the netlist it simulated for the unit
array (build/signoff/kadwell/netlists/unit_array.spice) is the extraction.
Corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high)
and ff (1.9 V, 125 C, low); rows with mismatch use five fixed seeds. Rows not
met and parts not built are listed in signoff/pending.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| function_typical, function_corners (conversion error after calibration) | 1 LSB | 0.054 LSB | 0.071 LSB | 0.066 LSB | extracted array | met |
| output_sum (total current from cal_done on) | 1 LSB | 1.46 LSB | 1.36 LSB | 2.27 LSB | extracted array | not met |
| precal_blocking (output movement before calibration) | 0.5 LSB | 0.043 LSB | 0.025 LSB | 0.090 LSB | extracted array | met |
| dnl_msb after trim, 5 samples | 0.5 LSB | 0.23 to 0.39 LSB | 0.22 to 0.42 LSB | 0.22 to 0.36 LSB | extracted array | met |
| dnl_msb_untrimmed (every trim at code 8), 5 samples | printed | 0.76 to 1.53 LSB | 0.83 to 1.57 LSB | 0.67 to 1.45 LSB | extracted array | stretch |
| search_cycles, first search and restart, 5 samples | 16 cycles | 16 | 16 | 16 | extracted array | met |
| search_error, first search and restart, 5 samples | 1 step | 0 | 0 | 0, and 1.07 in sample 2 | extracted array | not met in one ff sample |
| settle_fullscale (ss, 1.7 V) | 8 ns | | 6.36 ns at -40 C, 9.16 ns at 125 C | | extracted array | not met at 125 C |
| settle_midscale (ss, 1.7 V) | 8 ns | | 2.12 ns at -40 C, 1.33 ns at 125 C | | extracted array | met |
| glitch (stretch) | 5 pVs | 0.92 pVs | 2.55 pVs | 2.40 pVs | extracted array | met |
| startup (en to 0.1 LSB) | 2000 ns | 190 ns | 186 ns | 300 ns | extracted array | met |
| bias_stability (phase margin of the vbp loop) | 45 deg | 86.6 deg | 87.4 deg | 86.0 deg | schematic | met |
| power, 2.1 MHz sine | 5 mW | 2.79 mW | | | extracted array | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | logic | met |
| area_unit_array | printed | 34,964 um2 | | | layout | printed |
| model_agreement, cal_cycles, sfdr | | | | | | model not built |
| logic_setup, logic_hold, logic_route | | | | | | flow not built |

Rows of the project's own:

| Row | Limit | Result | Status |
|---|---|---|---|
| trim_steps (trim bench, every trim code step within 0.5 LSB plus or minus 0.25) | 0.25 LSB | 0.012 to 0.021 LSB | met |
| comp_offset_mv (comparator bench, residual input offset, 5 samples) | 0.4 mV | 0.10 to 0.58 mV, one ff sample over | not met |
| feedthrough (settle bench, output movement with code 0 or 1023 held) | 0.1 LSB | 0.038 at tt, 0.029 at ss, 0.041 at ff | met |
| cell_spread (unit_array configuration, extracted array, 5 samples) | 3.75 LSB | 0.43 to 0.81 LSB | met |

The unit array is DRC clean (Magic and KLayout) and LVS matched in its own
configuration, and the planted layout fault failed its LVS. The unit array
bench run on the extracted array and on its schematic
(`signoff sim signoff/unit_array.toml unit_array --corner tt --samples 5`,
with and without `--schematic`, at 915b493) gives the same 15 untrimmed cell
currents, equal in every printed digit, in each of the five samples, because
the capacitance-only extraction keeps the schematic's devices and their
mismatch draws, so the untrimmed MSB-transition DNL of both is the same. Both
planted faults of signoff/kadwell.toml were caught: the swapped trim bits fail
trim_steps and the SAR sign fault fails the logic bench.
`signoff run signoff/kadwell.toml` took 1299 s and the unit array 9 s, and the
whole `.ci/run` 1313 s (22 minutes) on 8 cores. The test line was "49 passed,
0 failed".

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
$FLOW_HOME, Tcl 8.6 and GNU make.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists and the logic image from source, then runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the tests of the measurement code, ending with "N passed, N failed" |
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
| tests/ | tests of the measurement code, own test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failure notes, crossing runs |
