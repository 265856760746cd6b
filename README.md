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
cycles a bit sets the cell's trim so that it ends on the largest code that
does not exceed the reference. A 0.25 LSB pedestal switched on at the end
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

Every figure below is from the schematic netlists (no layout is drawn yet)
and comes from one run of `.ci/run` (`signoff run signoff/kadwell.toml`, whole)
on a fresh clone of commit 0708124. Corners are tt (1.8 V, 27 C), ss (1.7 V,
-40 C, resistors and capacitors high) and ff (1.9 V, 125 C, low); rows with
mismatch use fixed seeds. Rows not met yet, and parts not built yet, are listed
in signoff/pending.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_typical, function_corners (conversion error after calibration) | 1 LSB | 0.032 LSB | 0.035 LSB | 0.037 LSB | met |
| output_sum (total current from cal_done on) | 1 LSB | 3.46 LSB | 3.85 LSB | 3.17 LSB | not met |
| precal_blocking (output movement before cal_done) | 0.5 LSB | 0.003 LSB | 0.007 LSB | 0.004 LSB | met |
| search_cycles, 3 samples | 16 cycles | 16 | 16 | 16 | met |
| search_error, first search and restart, 3 samples | 1 step | 0 | 0 | 0 | met |
| dnl_msb after trim, 5 samples | 0.5 LSB | 0.25 to 0.42 LSB | 0.24 to 0.40 LSB | 0.29 to 0.51 LSB | not met at ff |
| dnl_msb_untrimmed (every trim at code 8), 5 samples | printed | 0.89 to 1.36 LSB | 0.95 to 1.41 LSB | 0.80 to 1.28 LSB | stretch |
| settle_fullscale (ss, 1.7 V) | 8 ns | | 6.78 ns at -40 C, 13.0 ns at 125 C | | not met at 125 C |
| settle_midscale (ss, 1.7 V) | 8 ns | | 3.12 ns at -40 C, 3.42 ns at 125 C | | met |
| glitch (stretch) | 5 pVs | 5.64 pVs | 9.63 pVs | 3.65 pVs | stretch, over at tt and ss |
| startup (en to 0.1 LSB) | 2000 ns | 257 ns | 277 ns | 256 ns | met |
| power, 2.1 MHz sine | 5 mW | 3.37 mW (2.84 analog, 0.53 logic) | | | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | met |
| model_agreement, cal_cycles, sfdr | | | | | model not built |
| logic_setup, logic_hold, logic_route | | | | | flow not built |

Conversion error, output sum and pre-calibration movement are read once a
cycle, 0.5 ns before the falling clock edge that moves the drivers, so they
measure settled currents. Settling and glitch area are read from the full
waveform.

## Using it

The project needs the `signoff` command, which judges every row of the
specification on the project's benches at the typical, slow and fast corners.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending, which lists each figure not
met yet with its best value and each part not built yet.

The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem
with the SKY130 PDK under $PDK_ROOT, Yosys and OpenSTA, Tcl 8.6 and GNU make.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists and the logic image from source, then runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the tests of the measurement code, ending with "N passed, N failed" |

`make generated` retypes the generated files (the leaf schematics from
xschem/make_cells.tcl, spice/kadwell_analog.spice from spice/make_analog.tcl,
the bench stimuli from benches/make_stimulus.tcl), and `make check-generated`
checks that the committed copies are current.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their generator |
| spice/ | the analog core wiring, the core with the logic, the logic's d_cosim subcircuit |
| rtl/ | the logic and its d_cosim wrapper |
| tb/ | the logic testbench with a real-number model of the array |
| benches/ | ngspice decks and the Tcl command benches |
| scripts/ | measurement code (DNL, conversion error, settling, glitch area, spread) |
| tests/ | tests of the measurement code, own test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and failure notes |
