Design failures
===============

Each note gives what failed, the cause and the fix. Figures name the run that
made them.

Whole circuit at tt: conversion error, output sum and pre-calibration swing
---------------------------------------------------------------------------

The first whole-circuit run at tt (``signoff sim signoff/kadwell.toml whole
--corner tt``, schematic) calibrated in exactly 240 cycles but gave a
conversion error of 2.59 LSB, an output-sum variation of 15.2 LSB and a
pre-calibration swing of 139 LSB. The total output current overshot by about
45% after en and settled only near 700 ns, so the calibration, started at
600 ns, trimmed against a moving bias. After the hand-over the total current
then crept by about 5 LSB over 450 ns, because the array switching and the
comparator power-down kicked the large cascode and source bias nets, which
recovered slowly. The codes of the sequence are applied one after another, so
the creep showed up as a bow in the conversion error.

The bias generator was reworked. vbp and vbc are now driven by lvt source
followers inside replica loops, the replica node and vbc carry bypass
capacitors to vdd, and the follower sinks are resistors, because iref sits
near 2.35 V while en is low and mirrored sinks overshot by about 100 LSB when
en rose. In design runs of the bias with the array (decks not kept in the
project), start-up to 0.1 LSB took 257 ns at tt, 277 ns at ss, -40 C, 256 ns
at ff and 351 ns at ss, 125 C, without overshoot, and the total current
settled within 0.1 LSB about 9 ns after the hand-over with no creep. The
price is about 400 uA of bias current at tt instead of 35 uA. At ss and 125 C
code steps still take 17 to 55 ns, because the cascodes leave saturation when
their drains rise above about 0.9 V.

Calibration off by 3.7 LSB at ff, 125 C
---------------------------------------

The first CI run of the whole bench (schematic) converted within 0.035 LSB at
tt and ss but with 3.44 LSB of error at ff, 1.9 V, 125 C. The step from code
63 to 64 was 4.7 LSB, so every unary cell had been trimmed about 3.7 LSB too
strong. The dummy switches that balance cal_b's capacitance had their sources
and gates on vdd, so their lvt channels sat at zero gate drive and leaked a few
microamps into cal_b when hot, which the search read as reference current. The
dummies' sources now go to vss, which turns them off hard with cal_b as their
source.

Search bench: first search during the bias start-up
----------------------------------------------------

The first search bench run at tt, before the bias rework, gave search_error of
8 steps in one of three mismatch samples. The calibration started at 600 ns
and the code sweep that gives the ideal code started at 600 ns too, both
while the old bias was still overshooting, so both the searched and the ideal
codes were taken against a moving reference.

Bench: the kit's pd2nw diode stalled the simulator
--------------------------------------------------

The benches first modelled the compliance of the 20 uA reference source with
the kit's sky130_fd_pr__diode_pd2nw_05v5 from the iref pin to vdd. ngspice
warned that the model's IKR was too small and then needed about 25,000
iterations for the operating point and 20 to 60 a time point, which made a
1.4 us run of the core take over 20 minutes. A plain diode model in the bench
(benches/pins.spice) brought the core back to about three iterations a time
point. It is a bench element, not part of the IP.

Bench: the tran step capped the time step
-----------------------------------------

``tran 0.02n ...`` limits the largest time step to 20 ps in ngspice, so a
static core still took 500 steps a nanosecond. The decks now give a step of
0.5 ns and a maximum only where a waveform is measured (settle).

Latch driver too large to simulate
----------------------------------

The first latch driver had 58 transistors, and its 22 copies were two thirds
of the core's devices, so a whole-circuit run took over 25 minutes. It was
redrawn with 26 transistors (dynamic master and slave, static output gates).
driver_tb at four corners went from 872 s to 331 s, and the worst delay to
0.5 LSB fell from 1.24 ns to 0.89 ns (ss, 125 C).

Full-scale settling at 125 C
----------------------------

The settle bench at tt and 125 C (``signoff sim ... settle --corner tt``,
schematic, first driver and bias) gave 8.25 ns for the full-scale step against
8 ns, and the CI run at 0708124 gave 13.0 ns at ss, 1.7 V, 125 C (6.78 ns at
-40 C). At ss and 125 C the cascodes leave saturation once their drains rise
above about 0.9 V, which slows the large steps. Each switch that
is on adds 4 to 17 fF of drain capacitance to its output, so with all cells on
one output the node carries up to 0.36 pF at ff, against the 0.15 pF budget. A
narrower switch costs headroom at ss, -40 C (its source rises to 1.04 V). The
row stays on the pending list with this figure.

Output sum after cal_done
-------------------------

The CI run at 0708124 (whole, schematic) gave an output-sum variation of 3.2 to
3.9 LSB at every corner, and the first note on it blamed slow pedestals. The
waveform at tt says otherwise. The cells return at E239.5 and the sum settles
within 1.1 LSB in 6 ns, then dips by 4.6 LSB about 3 ns after the cal_done
edge and recovers by 9 ns, which is when the comparator powers down. The
preamplifier's tail was a 32-unit source on the array's vbp, so switching it
off kicked the array bias, and the first sample after cal_done caught the dip.
The comparator now takes its tail current from a bias branch of its own (an
lvt diode and a res_high_po switched by comp_en). The whole bench at tt
(``signoff sim signoff/kadwell.toml whole --corner tt``, schematic array,
previous drivers) then gave an output-sum variation of 0.057 LSB.

DNL after trim at ff
--------------------

The CI run at 0708124 (dnl, schematic, five fixed-seed samples a corner) gave
0.24 to 0.42 LSB at tt and ss, but 0.512 LSB in one ff sample against 0.5 LSB.
Before the dummy-switch fix a tt sample had reached 0.571 LSB. The remaining
miss is put down to the comparator offset described next, which leaves a
trimmed cell one step off when it sits near a threshold. The row stays on the
pending list with this figure.

Comparator offset with mismatch
-------------------------------

Over 12 fixed seeds of the kit's mismatch at tt, the comparator's residual
input offset was within 0.25 mV in 6, near 0.75 mV in 5 and above 1.5 mV in one,
against the 0.4 mV budget. It is the StrongARM latch's offset divided by the
preamplifier's gain of about 4.5 at the firing edge. A second offset-stored
gain stage or a larger latch would meet it. The search and dnl benches judge
the effect with mismatch.

Unary cell output resistance with the cascode drain at 1.0 V
------------------------------------------------------------

With the cascode drain held at 1.0 V (the steering switch's source at ss,
-40 C) the unary cell's output resistance is 5.5 to 7 Mohm, against 20 Mohm.
At the 0.6 and 0.64 V levels of the outputs and sense nodes it is 25 to
42 Mohm, and the on switch in series raises the resistance seen at the output.
At ss and 125 C with the drain at 1.0 V the cascode is in triode.

After the bias rework, a DC design run of the unary cell at ss, -40 C, 1.7 V
with the cascode drain at 1.0 V gave 0.401 V across the source (0.265 V
needed) and 0.296 V across the cascode (0.169 V needed), with 63.2 uA at trim
code 7 and 23.6 Mohm with the output at 0.6 V.

d_cosim: port width and output bridges
--------------------------------------

Icarus ports wider than 32 bits gave ngspice's d_cosim no output events, so the
wrapper hands the 102 outputs over in four ports of at most 32 bits, which
ngspice still sees as one output array. dac_bridge outputs written as
differential (%vd) made ngspice 45 stop with a memory allocation error, so the
bridges drive their outputs against ground and every deck holds vss at 0 V.

Static driver: a data edge moved the output
-------------------------------------------

The first static latch driver put its clock device at the bottom of each write
stack. The data edge 0.1 ns after each rising clock edge then turned on a data
device above a floating tail, and the charge sharing pulled the held node down
by 0.24 V, which moved the output by 1.2 LSB inside the final-value window
(settle_fullscale 55.6 ns at ss, 125 C, a design run of the settle bench). The
clock devices now sit next to the latch nodes, so a data edge while ck is low
reaches no held node.

Static driver: calibration never diverted a cell
------------------------------------------------

The cal latch of the static driver raised its node through one NMOS pass gate
against its keeper and did not reach the trip point within the 0.6 ns write
pulse, so gc stayed high. The search saw no cell current on cal_a and ran
every trim to code 15 (convert error 3.4 to 4.2 LSB in a whole run at tt).
Each side of the cal latch was then written low by its own pass gate. Since
the feedthrough fix below, c is written low by its pass gate from cal and cb
by a clock and cal stack.

Static driver: feedthrough of the write pulse
---------------------------------------------

The write pulse coupled through the write devices into the held latch nodes
and from there through the output stages' gate-drain capacitance onto the
switch gates (0.104 LSB at tt). Stronger latch pull-downs, smaller clock
devices and a stronger gc pull-up brought it to 0.047 to 0.079 LSB on the
schematic array. With the extracted array it reads 0.09 to 0.12 LSB (settle
bench, tt, ss and ff), over the 0.1 LSB row at tt and ff.

A copy of the settle deck that saved the inner nodes (tt, code 0 held, 915b493)
showed each write pulse lifting gc by 9 mV through the pass gate that wrote
it, and the held-high latch node by 9 to 11 mV through its clock device. Both
kicks reached the held-low switch gates by about 0.2 mV through the on devices
of the pull-down stacks, and the common node of every on switch followed its
gate, while vbp, vbc and the cascode sources moved by less than 0.01 mV. The
cal latch is now c/cb with gc a static inverter of c, and each pull-down stack
has its gc device at the output and its latch device next to vss. Feedthrough
is 0.038 LSB at tt, 0.029 at ss and 0.041 at ff (settle bench design runs of
dff6b1f, seed 1, extracted array).

A first try of that change dropped the gc pass gate and wrote c both ways
through its pass gate from cal. In a small deck of clk_buf and 23 drivers, gc
stayed high whenever cal rose, at ss (1.7 V, -40 C) and ff (1.9 V, 125 C). cb
is now written low by a clock and cal stack, and c follows through the keeper.

Once the latch kicks no longer reached the gates, the carry glitch at ss,
-40 C rose from 2.29 to 2.55 pVs and mid-scale settling from 2.06 to 2.12 ns
(settle bench design runs). A 4 um gc pull-down device restores both but
slows full-scale settling at ss, 125 C from 9.16 to 9.26 ns, so the device
stays at 2 um. The glitch row keeps half of its 5 pVs.

Full-scale settling at ss, 125 C, second round
----------------------------------------------

After the switch and bias rework, full-scale settling at ss, 1.7 V, 125 C was
9.23 ns with 24/0.7 switches, 9.27 ns with 12/0.7, 10.69 ns with 8/0.7 and
9.24 ns with 12/0.7 and 20 pF on vbc (design runs of the settle bench,
schematic array). An ideal 0.15 V gate-low rail made it 10.37 ns, because the
switch then saturates but pushes the cascode into triode. At that corner the
source, cascode and switch share only about 0.2 V of margin with the output
at 0.59 V, and the on switch leaves saturation above about 0.5 V, so the
cascode drains follow the output and load it with 0.4 pF. A tracking rail
shared by the drivers would take about 1.3 pC of gate charge at every
full-scale step and need more than 80 pF to stay within 0.1 LSB, so it was
not built. Lower source overdrive or less cascode-drain capacitance are the
options left. The row stays pending at 9.1 to 9.3 ns.

Comparator offset with two stages
---------------------------------

The first two-stage comparator (PMOS second stage, latch inputs reset to vdd)
left 0.86 mV at ff, seed 1, because the second stage settled through its
load and coupling capacitor in about 9 ns of the 20 ns auto-zero and the
StrongARM's tail kicked the floating latch inputs. An NMOS second stage with
the latch inputs reset to 0.53 vdd through lvt 4/0.15 switches (0.42/0.15
switches barely conducted at ss, -40 C) brought most seeds within 0.1 to
0.6 mV. One fixed seed still reads 1.95 mV at ff (comparator bench, sample 4),
and 1 pF on the reset reference, a 16/0.5 or 4/0.5 latch pair and a 400 fF
coupling capacitor did not help. The stage-2 output at zero input is about
1 mV, but the latch decides wrongly for inputs of -10 to -25 mV at its own
inputs, which points at the latch's firing kick undoing part of the offset
stored on the second coupling capacitor. A cascode in the second stage, a
follower ahead of the latch or a double-tail latch are the options left. The
comp_offset_mv row stays pending after these three attempts.

Stopped clock
-------------

With the static drivers the outputs hold with the clock stopped for 2 us
after the codes settled (``make stopped-clock``, tt, schematic): 0.060 LSB
with the clock stopped high, which is the bias still settling after en, and
0.0015 LSB with it stopped low, against 0.5 LSB. A code change during the stop
reaches the switches at the next falling edge.

With the reworked cal latch (7d0d0af) the same run gives 0.0003 LSB with the
clock stopped high and 0.0002 LSB with it stopped low (``make stopped-clock``,
tt, schematic).

Rows lost in the block rework
-----------------------------

The CI run of cc749dd, the first with the static drivers, the resistor-free
bias generator, the two-stage comparator and the extracted array together,
missed three rows that the first landing had met. precal_blocking read 0.59
LSB at tt and 0.92 at ff, because the new bias generator reaches 0.1 LSB only
after 660 ns at tt and 860 ns at ff, so the 400 to 600 ns window of the whole
bench sees its slow tail with every cell on outn. search_error read 1.58 and
1.23 steps in ss samples 1 and 2 and 1.01 in ff sample 1, and the same two ss
samples gave dnl_msb of 0.82 and 0.57 LSB; their cause has not been analysed.
output_sum improved from 3.2 to 3.9 LSB to 1.3 to 2.1 LSB but still misses:
the total current creeps for about ten cycles after cal_done, which points at
vbp, now a high-impedance replica node. The whole bench and the calibration
both start before the bias has fully settled, so the next step is to start
them later or to speed up the bias's slow tail. All four stand in
signoff/pending with these figures.

Slow cascode bias after en
--------------------------

The slow tail after en was vbc, not vbp. The cascode diode carried 20 uA, so
vbc had a time constant of about 350 ns with the 20 pF MOS capacitor and the
array's cascode gates on it, and it was still 0.05 V low at 400 ns (a design run
of the startup deck at tt with vbc saved, in plain ngspice without signoff's
start-up file, so its figures are approximate). The diode and its mirror are now
four devices wide (80 uA at the same current density, so vbc keeps its
level) and the MOS capacitor is half as large. Start-up to 0.1 LSB went from
660 to 260 ns at tt (``signoff sim signoff/kadwell.toml startup --corner tt``
at 915b493) and precal_blocking from 0.59 to 0.043 LSB at tt (the same with
the whole bench). The whole bench now reads precal_blocking from 450 ns,
after every cell is within 0.03 LSB, since the full array sums the tail of 16
cells.

First search with a cold comparator
-----------------------------------

In ss samples 1 and 2 the first search of cell 0 ended on code 7 and the
restart on code 9, the ideal code. A design run of the calibration deck to
620 ns with the sense nodes and the comparator's nodes saved (ss, seed 1)
showed a correct sense input, +5 mV at code 8, and a wrong first decision.
The reset reference vref of the comparator came from a 15 uA divider, and the
first auto-zero after comp_en had to charge the four reset nodes and their
coupling capacitors from 0 V through it, so vref sagged to 0.5 V and the
second stage was nearly off when the first bit fired. The restart six cycles
after cal_done found those nodes still charged. The divider now carries
70 uA, and the same run decides every bit of the first search correctly and
ends on code 9. The comparator bench gives 0.15 to 0.24 mV at tt and ss and
0.10 to 0.58 mV at ff with the stiffer divider (1591a83), as before.

Design runs outside signoff need signoff's ngspice start-up file
----------------------------------------------------------------

A copy of a calibration deck run with plain ngspice gave a different mismatch
sample, 2% off in the idle output, because signoff's start-up file sets
``ngbehavior=hsa`` and the mismatch parameters parse differently without it.
Design runs now point SPICE_USERINIT_DIR at the start-up file that signoff
writes under the run's spice folder.

Output sum after the hand-over
------------------------------

With the faster bias the total current still creeps by about 1.1 LSB over
the first ten cycles after cal_done (whole bench, tt, 915b493: output_sum
1.49 LSB, of which the spread over the codes alone is about 0.5 LSB). A design
run of the calibration bench's DC-point deck (ss, seed 1, with signoff's
start-up file) shows the mechanism: every event that moves a cell's current
or drain voltage (there the trim word, the pedestals and the hand-over from
the sense nodes) kicks vbc by several mV through the cascodes' gate
capacitance, an estimated 17 pF for the array's 900 cascodes against 12 pF
of MOS capacitor, and
vbc and with it vbp relax with a time constant of about 70 ns at ss, -40 C,
which the output current follows. Three attempts are recorded: the
comparator's own bias line (R14, which removed the 4.6 LSB dip), four times
the vbc diode current (915b493, creep 1.1 LSB), and eight or sixteen times
that current with 10 or 20 pF (design runs of the same deck in plain
ngspice, creep 3.9 to 4.4 mV against 4.4 mV for four times). A buffered vbc with a loop of its own,
or cascode gates that the hand-over does not reach, are the options left,
and output_sum stays in signoff/pending.

DC points held twice as long
----------------------------

The calibration bench holds each DC point for two cycles. Run with four
(``KADWELL_DC_HOLD=4``, calibration bench at tt, samples 1 and 2, commit
1591a83, against the same run with two), dnl_msb moved from 0.3323 to 0.3320
LSB and from 0.3009 to 0.3011 LSB, within the 0.01 LSB asked of the hold. The
first MSB transition alone moved by 0.10 and 0.09 LSB (0.047 to 0.148 and
0.108 to 0.197), and the other 14 by at most 0.01. The first points follow
the segment that applies the trim word and the pedestals, so they still see
the bias relaxation of R29. The worst transition of both samples lies
elsewhere, so neither figure changed, but a longer settling segment before
the first DC point is needed before the first transition can be trusted to
0.01 LSB. It stands as R30 in doc/design_review.rst.

The segment that applies the trim word and the pedestals now lasts 12 cycles
instead of 4. ``make dc-hold`` at 7bc462a (four-cycle hold, tt, samples 1 and
2) against the tt runs of ``signoff run signoff/kadwell.toml --only spec`` at
the same commit (two-cycle hold) moved no transition by more than 0.009 LSB,
the first one by 0.002 and 0.001 LSB, and dnl_msb from 0.3327 to 0.3327 LSB
and from 0.2521 to 0.2551 LSB. The make target ends with exit status 1
because model_agreement has no value yet (the model is not built), which
signoff sim counts as a row not measured.

CI time over 50 minutes
-----------------------

The settle run now starts its steps at cycle 50 instead of 100, the startup
run stops at 1.5 us instead of 3 us, and the calibration, whole and startup
runs cap the ngspice step at 2 ns, which cut the calibration deck's time
points by about 6%. The CI run of 7d0d0af still took 3933 s for kadwell and
66 minutes in all. Each calibration run took 20 to 25 minutes of a loaded
core, and a histogram of its time points (CI run of cc749dd) put about 75 of
every 90 points per cycle in the 2 ns after the clock edges, where the
drivers, the comparator and the logic's bridges switch.

The log of every deck with the logic in it held the line "Reducing trtol to 1
for xspice 'A' devices": ngspice lowers the truncation-error tolerance of the
whole circuit from 7 to 1 as soon as one XSPICE device is present, so the
calibration and whole decks ran seven times tighter than every analog-only
deck. signoff/kadwell.toml now puts ``set xtrtol=7`` into ngspice's start-up
file, which keeps the default in every deck. On the first 900 ns of the
calibration deck at tt (no mismatch, design runs on copies of the deck of
4d59019 with signoff's start-up file) the time points fell from 10,412 to
5,175 and the run time from 181 s to 87 s, and the full calibration deck gave
the same 15 trim codes as with trtol 1.

Three other changes were tried on the same 900 ns and dropped. A clock with
smooth tanh edges, which give ngspice no breakpoints, cut the points by 19% at
trtol 1 and to 1,825 at trtol 7, but the full deck then ended 9 of 15 cells on
other codes, one of them on 14 instead of 7, because the comparator's
switching was no longer followed closely. Device bypass saved 6% of the run
time and moved outn by 0.8 mV at 889 ns, during the search of cell 2. Gear
integration took 32% more points.

With trtol 7 a whole run took 7 to 8 minutes and a calibration run 11 to 13
minutes of a loaded core in the CI run of d024ff2, against 16 minutes for a
whole run in the first landing's CI and the 20 to 25 above; that CI run took
1766 s. In the CI run of 7d9fa44, with the setting moved into signoff's
start-up file, a whole run took 5 to 6 minutes and a calibration run (its
logic deck and its DC-points deck) 7 to 9 minutes, and the whole ``.ci/run``
took 1313 s. The two CI runs give the same figures. Against the CI run of
7d0d0af, as rounded in the README, they moved by up to 0.03 LSB (output_sum
1.49 to 1.46 LSB at tt, 2.28 to 2.27 at ff; function 0.069 to 0.071 LSB at
ss). output_sum and the conversion error come from the whole deck, where
only trtol changed between those commits; the dnl_msb figures also saw the DC
points' 12-cycle settle (R30).

Model bench: trim steps and output resistance under a moving bias
-----------------------------------------------------------------

The first cut of the model bench read the trim steps about 7% low and the
pedestal at 0.36 LSB, and the unary output resistance at 1.8 Mohm or even
negative (design runs of the model bench at tt, a08a04f). Switching all 15
trim DACs at once kicks vbp, which then relaxes over tens of nanoseconds,
and the bias still creeps by up to 0.3% over the run. Both move every source
alike, so each reading is now scaled by the reference cell, whose drain stays
at the calibration level, the trim points hold 100 ns, and the output
sweep is read going up and coming down. The steps then read 0.50, 0.99, 1.98
and 3.87 LSB and the pedestal 0.249 LSB at tt, and the output resistance 80
to 600 Mohm.

A later run gave sfdr 52.9 dBc with the trims spread from 2 to 14. The noise
deck had measured the comparator's gain as zero, because at the operating
point the second preamplifier stage was off (its floating gates settled at
0.13 V), so the estimate came to 32 mV and the model's comparator decided at
random. The noise is now taken at the first stage's outputs.

The bench first took 4 minutes a run, most of it simulating the bias
start-up in two decks. With en high from the operating point and a clock that
runs only in short bursts it takes about 85 s at tt on one core.

Icarus Verilog 13 treats ``cell`` as a reserved word (Verilog
configurations), so the model's functions name their argument ``index``.

Cascode fault: no bias slip moves sfdr
--------------------------------------

The planted fault was meant to leave the unary cascodes in triode and fail
sfdr through the model's output resistance. Four slips were run on the model
bench at tt without mismatch (a08a04f and c69bd63): vbc's pull-down gated by
en instead of its complement, a standard-threshold cascode diode, ten times
the diode current, and vbc pulled hard to vss. They left the smallest unary
output resistance at 10, 2.1, 1.0 and 2.5 Mohm against 83 Mohm in the
design, and the model's sfdr at 81.3 dBc in every case, as without them. With
a pseudo-differential output the even order cancels and the third harmonic
is about (N R_L / 4 Z)^2, so 58 dBc needs some tens of kilohms per unary
cell, while the saturated on switch and the source's own output resistance
keep every cell above 1 Mohm. An operating point of the standard-threshold
slip at ff (the model bench's cell deck) shows the cascode at a Vds of 0.22 V
against a Vdsat of 0.27 V, so in triode.

The fault (tests/faults/cascode_triode.patch, the standard-threshold diode)
is therefore caught by the project row unary_rout, the smallest unary output
resistance of the model bench's block runs, held to the 20 Mohm that the DNL
budget asks of a cell. With the fault it reads 2.1 Mohm at tt (c69bd63) and
3.6 and 1.2 Mohm at ss and ff (``signoff sim`` on a patched copy of 27b2ba7,
no mismatch), while sfdr stays at 81.3 dBc. sfdr does not catch it.

Calibration bench: cell readings for the model
----------------------------------------------

The calibration bench's analog deck now also reads each cell's parameters
for model_agreement. The first version read every unary cell alone on outp
in six trim states with the clock running throughout, and the deck took 12.9
minutes against 7.2 for the calibration deck before it (design run at tt
without mismatch, ae2cb81, the calibration deck's table reused for the later
trials). Each trim bit was then read one cycle after it was set, cell by
cell, which read the steps 8% low: a bit's source and the bias lines it kicks
take tens of nanoseconds to settle. Five cycles with the clock stopped still
read them 2 to 4% low and the next cell's trim-0 current 18 nA high, and the
model's DNL came out 0.05 LSB below the transistors'.

The readings now come in six trim states, each after 30 cycles of settling,
and the clock runs only for the one cycle that moves the switches, so the
simulator takes long steps through the rest. A design run of that deck at tt
without mismatch (the deck of 7514597) put the model's MSB-transition DNL
within 0.021 LSB of the transistors' and took 6.1 minutes of a loaded core.

OpenROAD flow of the logic
--------------------------

OpenSTA's ``sta::max_fanout_violation_count`` crashed with a segmentation
fault when no fanout limit is set, so the flow bench counts slew and
capacitance violations only. The flow writes the SDC for its later stages
without ``set_timing_derate``, so global routing's repair ran without the 5%
derate; flow/derate.tcl puts it back before global routing, which changed
nothing in this design. The flow's last step writes and deletes a scratch
file in make's working folder, which was the flow's own folder under /opt
with ``make -C``; make now runs in the run folder. OpenSTA lists the 15 clock
tree dummy loads as drivers without parasitics because they drive no net,
so the bench ignores those and fails on any other.

The logic's power rose from 0.53 mW (Yosys netlist, no clock tree, 5 fF
output loads) to 1.20 mW on the routed netlist with its clock tree and 20 fF
output loads (power bench at tt, 1cb849d). The clock tree and clock pins take
0.64 mW of it.

Noise estimate: the preamplifier's operating point
--------------------------------------------------

With auto-zero released nothing holds the preamplifier's stored nodes at DC,
so about 45 pA of leakage pulled them to 0.13 V in the operating point and
turned the second stage off (``make noise``, 10cbe36). The noise decks put a
noiseless 100 Mohm across each reset switch, which holds the nodes within
4.6 mV of vref and removes nothing above about 15 kHz, and the script fails
if a held node lies more than 20 mV from vref.

CI time with the model, the flow and the cell readings
------------------------------------------------------

The CI run of f4bb059 took 46 minutes on 8 cores (2764 s for kadwell, 318
CPU minutes in all), against 29 minutes for the CI run of 7ecdff0. Each
calibration run took 857 to 955 s of a loaded core, about 7 minutes for its
logic deck and 7 to 8 minutes for its DC-point deck, which now also carries
the cell readings of model_agreement. The 15 calibration runs took 226 of the
318 CPU minutes. A reading costs about 47 time points, nearly all of them at
the two clock edges that move the switches, so stopping the clock between
readings saved only the idle cycles. The model bench's nine runs took 11 CPU
minutes, the cascode fault's nine more about as much, and the flow and the
power bench, which runs the flow again, 4 and 7 minutes. The CI run of
c94d629, with the machine otherwise idle, took 38 minutes (2266 s for
kadwell, 268 CPU minutes), with calibration runs of 706 to 865 s, and the CI
run of 964c2af 37 minutes (2185 s, 255 CPU minutes), with calibration runs
of 579 to 870 s.


Unit cell rework: output resistance with a short cascode
--------------------------------------------------------

The source unit went from 0.42/1.5 to 1.0/1.0 (vdsat 0.21 V instead of
0.35 V at ss, 1.7 V, 125 C) and the 60 cascode units of a cell became one
compact lvt device at the switch edge. The first compact cascode, 32/0.5,
left unary_rout at 13.9 Mohm at ff against 20 (model bench design run,
switches still gated at vss). The switch was out of saturation at the top of
the swing, so the cell alone had to hold the row, and it gave only about
7 Mohm. A cascode of 16 fingers of 4/1.0 with a 6/1.0 diode gives the source
more Vsd and the cell alone about 22 Mohm, and the row read 27.5 Mohm at ff
in the same bench. The cascode puts 64 um2 of gate on vbc a cell, against
about 200 um2 before.

Unit cell rework: the cascode fault no longer failed
----------------------------------------------------

The planted fault was a standard-threshold cascode diode. With the new wide
bias the cascodes stayed saturated up to d at 0.7 V at tt with it, so
unary_rout would have passed. The fault is now the diode drawn with W and L
swapped (1.0/6 instead of 6/1.0), an honest slip in a sheet, which drops
unary_rout to 2.17 Mohm at tt (model bench run on a patched copy).

Redrawn unit array: latch-up spacing
------------------------------------

The first redrawn array was clean in Magic's own DRC but failed the
sign-off DRC's latch-up rule LU.3: 135 points of cascode diffusion lay more
than 15 um from an n-tap. N-tap rows under and over the cascode row fixed it
(``signoff run signoff/unit_array.toml``, DRC 0).

Redrawn unit array: the array bench's replica
---------------------------------------------

The unit array's own bench still biased the array with a replica of the old
0.42/1.5 unit and its cascode, so it ran the new cells at about 166 LSB
each. cell_spread still passed because it is read against the array mean.
With the replica of 32 new units and the 4/1.0 cascode the cells carry 61.2
to 61.6 LSB and cell_spread read 1.42 LSB at worst (ss, sample 1) in
``signoff run signoff/unit_array.toml`` at ef0741e with the bench fixed.

Switch rail: a PMOS follower cannot reach the rail
--------------------------------------------------

The plan drove vsw from a PMOS source follower, which sinks the gate charge
that the switches dump at every edge. vsw must sit between 0.14 V (ss,
-40 C) and 0.63 V (1.7 V, 125 C), so that follower's gate would have to sit
0.3 to 0.75 V lower, below vss at tt and cold. The rail is an NMOS flipped
voltage follower instead (xschem/switch_rail.sch, design decks of the rail
alone).

Switch rail: ringing, a starved shunt and a slow start
------------------------------------------------------

The first follower loop had no damping, and a 1.5 pC kick rang with a 13 ns
period, leaving about 17 uA of error current at 6 ns (deck of the rail
alone). A 6 kohm resistor from the shunt gate damps it. Returned to vss, that
resistor starved the shunt and vsw stuck 0.15 V high after a kick, so it
returns to a copy of the shunt's gate bias, which takes no DC current. With
5 pF on the follower copy's gate that node settled with a time constant of
about 225 ns, vsw crept by 20 mV through the settle window and read 0.47 V
instead of 0.43 V at ss, 125 C; 1 pF lets the rail settle within 2 mV by
460 ns. Raising the follower copy's current to 20 uA made the switch copy's
7.5 uA the difference of two mirrored currents and dropped vsw by 100 mV, so
the copy stays at 5 uA. The shunt is a compromise: 16/0.5 put the follower in
triode at ff, 1.7 V, 125 C (15.5 ns of full-scale settling), 8/0.5 raised ss,
125 C to 10.2 ns, and 12/0.5 with 6 kohm was kept (settle design runs).

Switch rail: binary switches and the switch copy's density
----------------------------------------------------------

With unary-size switches on the binary cells, the 1 LSB cell's cascode drain
sat 150 to 200 mV lower than a unary cell's, which left its switch 8.5 mV over
vdsat at fs, 1.7 V, 125 C (headroom design run). Binary cells 0 to 3 now use
xschem/steer_bin.sch at an eighth of the size. A resistor margin alone did
not follow the switch's vdsat, which grows from 0.10 V cold to 0.22 V hot:
the switch kept 248 mV cold and 43 mV at fs, 125 C. The switch copy in the
rail now runs at an eighth of the switch's current density, so the unary
switch gains a Vsg step that grows when hot.

Headroom bench: nodesets lost in gmin and source stepping
---------------------------------------------------------

In the headroom bench's DC points gmin stepping dropped the nodesets and
left every latch of the outn case on outp, and source stepping left a gate
at 1.49 V. The bench now sets gminsteps=0 and srcsteps=0, so ngspice goes
straight to its transient operating point, which keeps the nodesets. The
10 mV gate check guards every point.

Headroom at the hot crossings
-----------------------------

With the switch rail in, the unary cascode sat at its own vdsat at ff and fs,
1.7 V, 125 C, resistors high (headroom_mv 1.6 and 10.6 mV, headroom design
runs at 43c1dd2), while the source kept about 150 mV over its own: the 6/1.0
cascode diode gave the source more of the room under the rail than it needs.
A 9/1.0 diode shares it: at ef0741e plus the rail and the 9/1.0 diode the
design runs gave 112, 62 and 99 mV at ff and fs at the hot crossings and at
ss, and 12/1.0 left the source only 52 mV at ss.

Output sum after the hand-over, with the rail
---------------------------------------------

With the switch rail and the compact cascode, the output sum's step at a
code change fell from 0.63 to 0.13 LSB at ff, but it still crept by 1.98 LSB
over the ten cycles after cal_done (whole bench design run at ff). A run that
saved the bias lines showed vbp jumping by 0.25 mV at the hand-over, when
the pedestals of all 15 trim DACs turn on and their source stacks move by
about 1 V under vbp, and then relaxing with a time constant of about 25 ns.
One LSB of total current is about 0.17 mV on vbp. vbp is set by its replica
loop, whose output resistance is 1/gm of the replica, so the recovery time is
the capacitance of vbp over that gm. The replica now carries six times the
current (192 units at 187.5 uA): the loop's unity gain rose from 5.3 to
36 MHz at tt, and the creep fell to 0.59 LSB and output_sum to 0.61 LSB at
ff (whole design runs). The larger mirror first put 8 pF more gate on iref,
whose slow settling after en left precal_blocking at 0.59 LSB at ff; the
iref mirror units went from 0.84/4 to 0.84/2, which keeps the gate line's
capacitance where it was, and precal_blocking read 0.004 LSB.

Calibration DC points as operating points
-----------------------------------------

The calibration bench's DC-point deck was to become operating points. In
ngspice they did not serve. Whenever direct Newton failed, gmin stepping
started at 10 mS a node and left latches scrambled or metastable (gp0 at
0.01 V with gn0 at 1.05 V). With KLU, 88 latch nodesets made each Newton
iteration about 8 times slower, and changing them needed alterparam and a
reset, about 1.2 s a driver state, of which there are about 70. Holding the
wrong-way latch devices off with alter set simple states in about 0.4 s, but
any state with several cal latches set (the six binary drivers on cal_b)
never converged, even at 5000 iterations with nodesets on all 570 named
nodes. The full deck at tt, sample 1, took 160 points at 0.72 s each, 21 of
which fell back to gmin stepping, failed its gate check with the pedestal
latch flipped from point 67 on, and took as long as the transient (2 min 47
s). An operating point needed 200 to 500 Newton iterations, about as much as
a transient segment. The seed check could not use an operating point either:
the idle transient at 410 ns still creeps from start-up and sat about
110 uV under the operating point. The transient deck stays, with cell 0's 16
trim codes now read with the clock stopped after one write cycle (the trim
bits are not latched), which cut the deck's time points by 7% and moved no
figure (calibration design runs at tt, two samples). Stopping the clock at
the MSB points as well cut 27% of the points but moved every MSB DNL by
0.006 LSB at tt and 0.015 to 0.019 LSB at ff, so those points keep the
running clock. A 10 ns step cap moved DNL by 0.02 LSB and was dropped.

Trim DAC: mismatch of the 1.0/1.0 unit in the carry
---------------------------------------------------

The fresh-clone CI run of 29e72b5 missed dnl_msb at ss, sample 3: 0.5145
LSB at the fourth MSB transition. The search had done its job: with the
cell parameters of that run, cell 3 at code 8 exceeded the reference by
0.28 uA and code 7 fell short of it. The step from code 7 to code 8 was
0.72 LSB, not 0.5. The trim bits were single 1.0/1.0 units (1, 2 and 4 of
them), and at the unit's low overdrive one unit's current sigma is about 6 %
at ss, -40 C, so the carry from 7 to 8 has a sigma near 0.16 LSB. Scaling
the units to 2.0/2.0 for a quarter of the mismatch cut the bits' current to
0.54 of an LSB, because the kit's 2 um device is not a 1 um one at equal W/L
(trim bench, step error 0.25 LSB at tt and ff). The bits of 1, 2 and 4 LSB
are now strings of two 1.0/1.0 units in series, two, four and eight in
parallel: four units' area a LSB, and the same device as the source unit at
every corner. The strings lose about 8 % to body effect, so the steps read
0.43 and 0.49 LSB alternately, and the half-LSB string's second unit went
from 0.85 to 0.9 um so that no step exceeds 0.5 LSB (trim bench at tt, ss
and ff: step error 0.071, 0.073 and 0.071 LSB). A calibration run at ss with
three samples on 74979ca gave dnl_msb 0.25, 0.24 and 0.31 LSB.

The stale trim fault
--------------------

The same CI run could not apply the planted trim fault: its patch still
carried the 0.42/1.5 devices of the earlier sheet, so the faults check
stopped with an error. The patch is now made against the current sheet,
and on a patched copy the trim bench read a step error of 3.77 LSB at tt.

Reference LSB across corners
----------------------------

The reference LSB is five strings of five units with the last unit of each
at 0.58 um. In the CI run of 29e72b5 it carried 0.75 uA at ss against
about 1.0 uA for the 1 LSB binary cell, 0.89 uA at tt and 1.22 uA at ff
(the calibration bench's cell parameters): the shortened device does not
track the 1 um units across corners. The search trims every cell against
it, so the whole array moves by up to 0.25 LSB a cell, which the end-point
LSB absorbs almost entirely, and dnl_msb stayed within its limit at every
corner apart from the trim carry above. It is not changed.

search_error after the trim rework
----------------------------------

In the CI run of 1f8d288 search_error read 1.149 steps in tt sample 2: both
searches of cell 0 ended on code 8 where the ideal code is 9, and that
cell's own step from 8 to 9 is 0.57 LSB, so the one-code miss counts as
1.149 nominal 0.5 LSB steps. Three other samples missed by one code on a
smaller step (0.91 to 0.96 steps). With the two-unit trim strings the steps
alternate near 0.43 and 0.49 LSB, and mismatch lifts a single cell's half-LSB
step above 0.5 LSB. This is the reading that R36 of doc/design_review.rst
describes; the row stays on signoff/pending until search_error is read in
codes.

CI time after the headroom rework
---------------------------------

The CI run of 1f8d288 took 46 minutes on 8 cores: signoff/kadwell.toml took
2735 s of wall time and 315 CPU minutes by GNU time over the whole
``signoff run`` (18,745 s user, 147 s system), against the budget of 180.
By their run folders the 15 calibration runs took 225 minutes, the three
whole runs 29, the five settle runs 19, the model bench 11 and its cascode
fault 12; with eight runs on eight cores these folder times run somewhat
over the CPU time. The startup bench now takes about a minute a run. The
calibration runs stay the bulk, each about 8.5 minutes of its logic deck and 7
of its DC-point deck on the loaded machine (tt, sample 1).

Calibration bench: the first reading on the sense node
------------------------------------------------------

In ss sample 3 of the CI run of 1f8d288 the model's cells showed output
resistances of 3 to 17 Mohm from their two points (outp against cal_a), the
lowest in cell 7 (3 Mohm, and 9 Mohm in tt sample 1), while the model
bench's block runs gave 65 Mohm or more. Cell 7 is the one that joins cal_a
first, from an empty sense node, and the sense node had not settled by the
end of its 30 ns reading: the current into cal_a still rose from 58.447 to
58.497 uA over its last 4 ns and by another 12 nA in the 4 ns after (tt,
seed 20001, deck of 177bfa0), about 0.05 LSB. model_agreement read 0.086 to
0.089 LSB at ss in every sample of that CI run, and in sample 3 the worst
was at transition 8, where cell 7 turns on. The unary readings are now held
three cycles longer (five in all, the clock only in the first). In a
calibration design run at ss, five samples, on the deck of 1ce50ad, the same
searches gave model_agreement 0.003 to 0.055 LSB, and sample 3's cells 87 to
147 Mohm.

CI time: where the time points go
---------------------------------

The calibration deck of tt sample 1, cut at 700 ns and run by hand with
``rusage all``, took 3164 accepted and 690 rejected time points and 16,382
Newton iterations, three quarters of its time in loading the models of the
1356 transistors. A cycle with the clock running costs about 45 time
points, nearly all at the corners of the clock's edges, where ngspice cuts
its step to a tenth of the corner spacing and then doubles it back. A cycle
with the clock stopped costs about five. These did not serve (the same
700 ns deck unless said):

* Device bypass (``.options bypass=1``) took 26% less time for the same
  iterations, but moved outn at 410 ns by 0.79 mV, more than an LSB.
* A looser truncation tolerance (xtrtol 14, 25 and 50) saved 15, 24 and 28%
  of the iterations. With 25, a calibration design run at tt (seeds 20001
  and 20002) searched other codes in three cells, and the DC-point deck read
  the pedestal steps 21% high, so model_agreement read 0.47 and 0.18 LSB.
* chgtol 1e-13 saved 23% of the iterations, but the searched codes changed
  in 5 of the 30 cells of the same two runs and the DC levels moved by up
  to 0.009 LSB.
* A smooth clock (the tanh of a sine, 0.18 ns edges) halved the iterations
  only because the simulator stepped over its edges (time points at 989.3
  and 991.3 ns around the falling edge at 990.1 ns): the drivers latched
  wrong codes and the DC points read MSB DNL of 60 LSB. With a breakpoint
  at each edge it took 3.4 times the iterations of the PWL clock.
* Gear integration took 30% more time points, and abstol 1e-10 changed
  nothing.

What did serve cuts cycles with the clock running. The calibration deck
holds the clock still from 45 ns to 305 ns while the bias starts, so the
two runs are compared for their mismatch at 290 ns. The DC-point deck runs
the untrimmed MSB points with the clock stopped after the cycle that moves
the switches, and takes the model's trim steps and pedestal from each
cell's current through its outn switch, with all cells on outn, in six
settled states instead of reading each cell alone in each of them. Its time
points fell from about 15,800 (tt sample 2, deck of e613ecb) to 8,600 (tt,
seed 20001, deck of 177bfa0), and the logic deck's by about 7%. The cascode fault now fails headroom_mv
(cascode Vsd minus vdsat of -148 mV at tt and -342 mV at ff on a patched
copy) on the headroom bench, instead of unary_rout on the model bench,
whose nine runs took 12 CPU minutes in the CI run of 1f8d288. The power
bench, which ran the whole OpenROAD flow again for the logic's netlist, now
stops its own flow after clock tree synthesis and takes wire loads from the
placement: the logic power reads 1.2147 mW against 1.2048 mW on the routed
netlist (+0.8%), and the bench's user time fell from 299 to 122 s at tt.
The model bench latches its static data in one clock cycle instead of four
and drops the 0.2 ns step cap of its node deck, with every figure
unchanged at tt and ss, three samples each.

With these and the settle bench's paced steps (below), the fresh-clone CI
run of 51e4273 took 21 minutes on 8 cores and 150 CPU minutes for
signoff/kadwell.toml (8,905 s user and 98 s system): by their run folders
the calibration runs took 107 minutes, whole 15, settle 10, model 6.4 and
the cascode fault 0.8. Every figure that the changes could move stayed
within its limit, and model_agreement fell from 0.089 to 0.055 LSB (the
reading above). The same benches took 175 CPU minutes in the CI run of
95b48b8 half an hour later on the same eight cores, its calibration, whole,
settle and model runs 12 to 35% slower by their run folders, so the margin
was thin. With the settled cell readings the trimmed MSB points
no longer need the running clock: stopped after the cycle that moves the
switches, they moved no transition by more than 0.003 LSB at ss and ff
(calibration design runs, five samples each, against the CI run of
95b48b8), and the DC-point deck's time points fell by another 19%. The
calibration deck's clock now runs again from 405 ns, five cycles before the
start, with the same searched codes in those ten runs. The CI run of 35b4d99
took 175 CPU minutes all the same: its DC-point decks held 19% fewer time
points than those of 95b48b8, but its calibration runs took 318 to 358 s on
their logic decks (tt, ss and ff, sample 1) against 267 to 284 s in the run of
51e4273 for nearly the same deck, so the machine's speed moves the total by
more than these cuts. The CI run of 875aba6, with the benches' shared clock
and trim-word procedures and two early clock cycles in the calibration and
power benches, gave the same figures in 165 CPU minutes.

Settle bench: figures that hung on where the steps fell
-------------------------------------------------------

The settle deck capped its step at 0.1 ns from time 0, so the 500 ns before
the first code cost over 4500 time points. The cap now comes from sines on
dummy capacitors that start at 500.1 ns, with finer sines (about 0.02 ns
steps) over the 8 ns after each full-scale step's latching edge and the
3 ns after each carry's, and settle_post.tcl fails if any step over 0.1 ns
falls where figures are read. PWL corners were no use as a cap, since
ngspice cuts its step to a tenth at each one. The finer steps showed that
the 0.1 ns cap had not converged: at ss, -40 C the carry glitch read
3.773 pVs and mid-scale settling 2.643 ns, against 2.648 pVs and 2.285 ns
with the fine steps and 2.635 pVs and 2.279 ns with 0.007 ns steps; at ff
the full-scale overshoot peaks just under the 0.5 LSB band and poked out of
it numerically, 4.17 ns against 3.52. The settle, whole and startup benches
also hold the clock still from the second cycle to 305 ns (the startup bench
to its end) while the bias starts, and the whole bench toggles codes from
310 ns, 14 cycles before the pre-calibration window. Time points at tt: settle
11,577 to 8,447, whole 17,163 to 16,095, startup 2,645 to 404, with every
whole figure unchanged and start-up within 1.1 ns (design runs at tt and ss
on the branch that made the change).
