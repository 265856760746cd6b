Kadwell datasheet
=================

Kadwell is a 10-bit, 100 MS/s segmented current-steering DAC on SKY130 with
1.8 V devices, the transmit waveform source of an ultrasonic flow-meter and
parking-sensor chip. The four MSBs drive 15 thermometer-coded unary PMOS cells
of 64 LSB and the six LSBs drive binary cells of 1 to 32 LSB. Each unary cell
carries a 4-bit trim DAC, which a start-up calibration sets against the
binary segment plus one reference LSB. The outputs are two pseudo-differential
currents of 1 mA full scale into on-chip 500 ohm loads.

Every figure below names its source (model, schematic or extracted layout)
and the run that made it. The unit array is the drawn and extracted layout
wherever a transistor bench uses it, and the other blocks are their
schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - clk
     - in
     - sample clock, 100 MHz; code is sampled on the rising edge
   * - code[9:0]
     - in
     - straight binary, sampled on the rising clock edge
   * - en
     - in
     - high powers the bias generator and releases the logic's reset; low
       resets the logic at once and clears the trims. The cell currents stop
       only while no current flows into iref: with the reference still
       applied, the cells keep conducting and iref rises toward vdd.
   * - start
     - in
     - a rising edge (high now, low at the previous clock edge) starts or
       restarts calibration; holding it high restarts nothing
   * - iref
     - in
     - 20 uA flowing into the pin, pin voltage 0.5 to 1.0 V while en is high
   * - outp, outn
     - out
     - pseudo-differential output currents, 0 to 1 mA each into the on-chip
       500 ohm res_high_po loads
   * - cal_done
     - out
     - high once every unary cell is trimmed; codes reach the switches only
       then

en and start come from the host's clock domain and are sampled without a
synchroniser.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - Clock rate
     - see below
     - 100
     - 100
     - MHz
   * - Reference current into iref
     -
     - 20
     -
     - uA
   * - Load of each output (next stage)
     -
     - 1
     -
     - pF
   * - Time from en rising to the first start edge
     - 2
     -
     -
     - us

The switch drivers are static latches, so the outputs hold their code with
the clock stopped. The stopped-clock run (``make stopped-clock``, tt,
schematic, 7d0d0af) stopped the clock for 2 us high and then 2 us low after
the codes had settled: the outputs moved by 0.0003 LSB and 0.0002 LSB, against
0.5 LSB, and a code change during a stop reached the switches at the next
falling edge. The clock buffer's sheet has been redrawn since, with the same
devices and connections. No lower clock rate was found at which the drivers lose their
state, and none was run beyond those 2 us stops. Calibration counts clock
cycles, so its duration scales with the clock period, and the benches ran it
only at 100 MHz.

Transfer
--------

One LSB is 62.5 uA / 64 = 0.977 uA, and full scale is 1023 LSB (0.999 mA),
which puts 0.5 V on a 500 ohm load. Code 0 steers every cell to outn and code
1023 every cell to outp. The differential output is v(outp) - v(outn). A
code sampled on a rising clock edge is decoded and registered at the next
rising edge, and the drivers pass it to the switches at the falling edge
after that, 1.5 cycles after the code was sampled. Before cal_done every cell
sits on outn whatever the code.

Calibration
-----------

#. Raise en. The bias generator and the switch rail settle within 160 to
   217 ns over the corners (startup row).
#. Give start a rising edge at least 2 us later. The edge is sampled on the
   rising clock edge.
#. Each unary cell in turn goes to one side of the 8 kohm sense pair while the
   binary segment and one reference LSB go to the other. A successive search
   of four comparisons, each of four cycles, sets the cell's trim code to the
   largest current that does not exceed the reference.
#. After 240 cycles (2.4 us at 100 MHz) from the edge that samples start,
   cal_done rises, a 0.25 LSB pedestal in every trim DAC turns on, the
   comparator is powered down and the code reaches the switches.

A start edge during calibration is ignored. A start edge after cal_done
lowers cal_done, blocks the code and calibrates again, each cell starting
from code 8. en low aborts everything.

The trims are set for the temperature and supply at which calibration ran and
do not follow them afterwards. Trims held from one end of the temperature
range to the other can put the MSB-transition DNL over 0.5 LSB, so give start
a new edge once the temperature has moved.

Characteristics
---------------

Every figure in the two tables below comes from the CI run of 875aba6:
``.ci/run`` on a fresh clone with an empty HOME and the shared lock beside
it, which ran for 23 minutes on 8 cores (signoff/kadwell.toml 1345 s wall and
165 CPU minutes, signoff/unit_array.toml 8 s), with SIGNOFF PASS for
signoff/unit_array.toml, SIGNOFF OPEN for signoff/kadwell.toml (search_error
and comp_offset_mv, marked not met below, are on signoff/pending) and a test
line of "144 passed, 0 failed". Corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and
capacitors high) and ff (1.9 V, 125 C, low). Rows with mismatch use fixed
seeds: five samples on the calibration and comparator benches, three on the
model bench. A range gives the smallest and largest sample. "Extracted array"
means that the unit array is its extracted layout and every other block its
schematic; signoff's own table (spec/table.md) says "on the schematic" for
these rows, but the netlist it simulated for the unit array is the
extraction.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 14 14 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - function_typical, function_corners: worst settled conversion error
       after calibration
     - 1 LSB
     - 0.158 LSB
     - 0.150 LSB
     - 0.161 LSB
     - extracted array, whole
   * - output_sum: variation of the total output current from cal_done on
     - 1 LSB
     - 0.46 LSB
     - 0.45 LSB
     - 0.55 LSB
     - extracted array, whole
   * - precal_blocking: output movement while the code toggles before
       calibration
     - 0.5 LSB
     - 0.001 LSB
     - 0.002 LSB
     - 0.004 LSB
     - extracted array, whole
   * - dnl_msb: DNL at the 15 MSB transitions after trim at the same
       temperature and supply, 5 samples
     - 0.5 LSB
     - 0.21 to 0.33 LSB
     - 0.22 to 0.25 LSB
     - 0.21 to 0.38 LSB
     - extracted array, calibration
   * - dnl_msb_untrimmed: the same with every trim at code 8 (printed)
     - none
     - 1.01 to 1.67 LSB
     - 1.21 to 1.92 LSB
     - 0.82 to 1.43 LSB
     - extracted array, calibration
   * - model_agreement: model against transistors, MSB-transition DNL, 5
       samples
     - 0.1 LSB
     - 0.004 to 0.040 LSB
     - 0.003 to 0.054 LSB
     - 0.007 to 0.029 LSB
     - model against extracted array, calibration
   * - search_cycles: one cell's search, first and restart, 5 samples
     - 16 cycles
     - 16
     - 16
     - 16
     - extracted array, calibration
   * - search_error: searched code against the ideal code, 5 samples
     - 1 step
     - **0.00 to 1.15 , not met**
     - 0.00 to 0.91
     - 0.00 to 0.96
     - extracted array, calibration
   * - cal_cycles: full calibration, 3 samples
     - 240 cycles
     - 240
     - 240
     - 240
     - model with the logic, model
   * - glitch: mid-scale carry glitch impulse (stretch)
     - 5 pVs
     - 1.96 pVs
     - 2.65 pVs
     - 1.04 pVs
     - extracted array, settle
   * - sfdr: 2.112 MHz sine at -0.5 dBFS, 8192 points, 3 samples
     - 58 dBc
     - 64.2 to 75.1 dBc
     - 67.3 to 76.2 dBc
     - 66.9 to 72.5 dBc
     - model, parameters from the model bench's block runs
   * - startup: en to unary cell current within 0.1 LSB of final
     - 2000 ns
     - 190 ns
     - 160 ns
     - 217 ns
     - extracted array, startup
   * - bias_stability: worst phase margin of the bias generator's and the
       switch rail's loops
     - 45 deg
     - 73.8 deg
     - 77.9 deg
     - 81.2 deg
     - schematic, stability
   * - settle_fullscale: full-scale step to 0.5 LSB (ss, 1.7 V)
     - 8 ns
     -
     - 7.26 ns at -40 C, 7.11 ns at 125 C
     -
     - extracted array, settle
   * - settle_midscale: mid-scale carry to 0.5 LSB (ss, 1.7 V)
     - 8 ns
     -
     - 2.29 ns at -40 C, 3.30 ns at 125 C
     -
     - extracted array, settle
   * - power: supply power with that sine (tt, 1.8 V, 27 C)
     - 5 mW
     - 4.29 mW (3.07 analog, 1.21 logic)
     -
     -
     - extracted array on transistors, logic by OpenSTA after clock tree
       synthesis with placement wire loads; power
   * - logic_bench, logic_reset: testbench failures, unknown outputs after
       reset
     - 0
     - 0 and 0
     -
     -
     - logic around the model in Icarus, logic
   * - logic_setup: worst setup slack, ss_n40C_1v60 and ss_100C_1v60, 5%
       derate
     - 0 ns
     - 0.288 ns (ss_n40C_1v60)
     -
     -
     - routed logic, flow
   * - logic_hold: worst hold slack, ff_n40C_1v95 and ff_100C_1v95, 5%
       derate
     - 0 ns
     - 0.224 ns (ff_n40C_1v95)
     -
     -
     - routed logic, flow
   * - logic_route: routing, DRC and antenna violations left
     - 0
     - 0
     -
     -
     - routed logic, flow

The project adds rows of its own, which the same CI run judged:

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 14 14 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - trim_steps: worst departure of a trim code step from 0.5 LSB, no
       mismatch
     - 0.25 LSB
     - 0.071 LSB
     - 0.073 LSB
     - 0.071 LSB
     - extracted array, trim
   * - headroom_mv: smallest Vsd over its own vdsat of any cell's source,
       cascode and on switch, every cell on outp and then on outn
     - 50 mV
     - 135 mV
     - 100 mV
     - 149 mV; 102 mV at ff and 71 mV at fs, both 1.7 V, 125 C, resistors
       high
     - extracted array, headroom
   * - comp_offset_mv: comparator residual input offset, 5 samples
     - 0.4 mV
     - 0.15 to 0.24 mV
     - 0.15 to 0.24 mV
     - **0.10 to 0.58 mV, not met**
     - schematic, comparator
   * - feedthrough: peak deviation of v(outp) - v(outn) from its settled
       level with code 0 or 1023 held; one output alone moves more
     - 0.1 LSB
     - 0.049 LSB
     - 0.043 LSB
     - 0.059 LSB
     - extracted array, settle
   * - unary_rout: smallest unary cell output resistance over 0 to 0.65 V,
       3 samples
     - 20 Mohm
     - 88 to 99 Mohm
     - 81 to 88 Mohm
     - 65 to 71 Mohm
     - extracted array, model bench block runs
   * - cell_spread: largest untrimmed cell current's distance from the
       array mean, cascode drains at 0.55 V, 5 samples
     - 3.75 LSB
     - 0.46 to 0.81 LSB
     - 0.46 to 0.81 LSB
     - 0.43 to 0.77 LSB
     - extracted array alone, unit_array configuration

The model's agreement compares its MSB-transition DNL, computed from the
transistor trim codes and each cell's base current, trim bit steps, pedestal
and output resistance, with the 32 DC points of the same extracted array.
The calibration bench reads those cell parameters in its own analog deck,
whose mismatch draw equals that of its calibration deck: each unary cell's
current alone on outp and alone on cal_a, and its trim steps and pedestal
from its current through the outn switch in six settled trim states. The
MSB points are read with the clock stopped after the cycle that moves the
switches.

Area
----

The drawn unit array measures 17,619 um2 (area_unit_array, its bounding box
in the same CI run), against 34,964 um2 for the first drawing. Each cell's 60
source units stand in four segments of 15 in common centroid with a ring of
dummies, and the 15 compact cascodes stand in a row at the edge that faces
the switches, between n-tap rows, so each cascode drain carries 7.6 to
8.1 fF of wiring and each source drain 40 to 75 fF (``make extract``). It
is DRC clean and LVS matched in its own configuration
(signoff/unit_array.toml, SIGNOFF PASS). The switch rail's decoupling takes
23 MIM capacitors of 22.2 x 22.2 um (about 11,300 um2 of MIM), which are not
drawn yet. The logic's standard cells take 7,443 um2 after routing (the flow
bench's run in the same CI run). The rest of the analog core is not drawn,
so no total area is given.

.. image:: unit_array.png

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of a comparison is an estimate from .noise at the
operating point of one comparison (``make noise`` at 74979ca, tt devices,
1.8 V, 125 C, schematic cells with the extracted unit array). The
calibration bench itself is noiseless.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Estimate
   * - cal_b - cal_a, one unary cell against the binary segment and the
       reference LSB, integrated to 100 times the sense node's 37 MHz pole
     - 346 uV rms (resistors 140 uV, cells and switches 316 uV), 0.044 LSB
   * - preamplifier, input-referred, gain 25.1, bandwidth 119 MHz
     - 280 uV rms, 0.036 LSB
   * - total
     - 445 uV rms, 0.057 LSB, 0.17 LSB at 3 sigma

One LSB at the sense node is 0.977 uA in 8 kohm, 7.81 mV. The 3-sigma figure
exceeds the 0.10 LSB that the DNL budget sets aside for noise, which uses up
the budget's margin to the 0.5 LSB row. The noise that auto-zero samples onto
the coupling capacitors is not in the estimate. The sense pole fell from
51 MHz to 37 MHz with the 36 um cal switches, which puts about 0.53 pF on
each sense node against the budget's 0.35 pF; the calibration bench's DC
deck shows cal_b - cal_a within 0.12 mV (0.015 LSB) of its final value 24 ns
after a full step at ss (sample 3 of the CI run of 29e72b5).

Logic
-----

The thermometer decoder, code gate, calibration sequencer and SAR are one
SystemVerilog block (rtl/kadwell_logic.sv). It is taken through the stock
OpenROAD flow with sky130_fd_sc_hd (flow/flow.tcl, CORNERS = slow fast) and
timed by OpenSTA on the routed netlist with its parasitics, one Liberty
corner at a time, with a 5% derate:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack
     - Hold slack
   * - ss_n40C_1v60
     - 0.288 ns
     - 0.507 ns
   * - ss_100C_1v60
     - 0.463 ns
     - 0.497 ns
   * - ff_n40C_1v95
     - 2.866 ns
     - 0.224 ns
   * - ff_100C_1v95
     - 2.833 ns
     - 0.237 ns

Detailed routing leaves no DRC violation and no antenna net. The timing
budgets assume that code and start arrive within half a period of the host's
clock edge, that comp_out settles 6 ns after the clock edge that raises
comp_fire, and that the outputs reach the drivers 1 ns before the falling
edge. No bench measures the comparator's decision delay, and the path from
comp_out to the trim registers has the least setup slack (R33 of
doc/design_review.rst). The logic draws 1.21 mW with the sine (OpenSTA after
clock tree synthesis, with wire loads from the placement, 0.8% above the
routed netlist's 1.20 mW), about half of it in the clock tree and clock pins.

Plots
-----

Each plot is made by ``make plots`` from the folders of the CI run of
875aba6 (the plot titles name the clone the run used).

DNL at the 15 MSB transitions after trim and with every trim at code 8, at
each corner and for each of the five samples (calibration bench, extracted
array):

.. image:: dnl_msb.png

Full-scale steps at ss, 1.7 V, 125 C (settle bench, extracted array):

.. image:: settle_fullscale.png

Spectrum of the model's 8192-point sine in the sample with the lowest sfdr,
tt sample 1 at 64.2 dBc (model bench):

.. image:: sine_spectrum.png

Limits not met
--------------

Two rows stay open in signoff/pending, each with its recorded attempts in
doc/failures.rst:

- search_error is 1.149 steps in one of the five tt samples. Both searches
  end one code under the ideal code, whose step from the code below is
  0.57 LSB, so a one-code miss reads more than one nominal 0.5 LSB step
  (R36).
- comp_offset_mv is 0.58 mV in one ff sample against the project's 0.4 mV.

Full-scale settling misses at the crossing ff, 1.7 V, 125 C, resistors high
(11.0 ns, doc/crossings.rst), which signoff/pending lists as
settle_fullscale_crossing.
The noise estimate is over its budget line (R31), and the planted cascode
fault moves the model's output resistance but not its sfdr (R32).
