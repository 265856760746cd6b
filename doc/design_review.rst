Design review
=============

Findings R1 to R10 came from working cases by hand through the plan against
the specification and the kit's model files, before any design work, and a
second reading of the plan added R11 to R13. None of the findings came from a
simulation. Each was fixed in the plan or in the design, and the last column
names the test or run that covers it. A row whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - cal_done rose at E240 while cell 14 and the binary segment were still on
       the sense nodes, so the total output current moved by about 127 LSB after
       cal_done. The latch firing edge was also inconsistent with a rising-edge
       comp_fire.
     - high
     - comp_fire fires the latch at E3 of every comparison. In the last one the
       logic returns cell 14 and the binary segment and turns the pedestals on
       at E239, which the drivers pass on at E239.5. At E240 the last bit is
       stored and cal_done rises, so only that bit moves afterwards.
     - whole bench, output_sum from the cal_done edge on, every corner; the
       logic testbench checks the array state at the cal_done edge
   * - R2
     - Full-scale settling at ss, 1.7 V, 125 C with resistors and capacitors high
       needed 8.3 ns against 8 ns with a 600 ohm load and a 1.12 pF MIM next
       stage.
     - high
     - At most 0.15 pF of drains and wiring on each output, driver plus cascode
       recovery at most 1.5 ns. The benches load each output with a kit MIM
       capacitor of 1 pF.
     - settle bench, settle_fullscale and settle_midscale at ss, -40 C and 125 C
   * - R3
     - A pfet_01v8 switch gated from vss holds its source near 1.35 V, so the
       stack does not fit in 1.7 V, and a standard PMOS input pair cannot work at
       the 0.45 to 0.65 V sense common mode.
     - high
     - Switches, cascodes and the preamplifier pair are pfet_01v8_lvt, the pair
       with its well on its sources. Sources stay pfet_01v8 for matching.
     - whole and search benches at ss; the operating point of the unary cell at
       ss, -40 C, 1.7 V recorded in doc/failures.rst
   * - R4
     - The first comparison starts from discharged sense nodes. With 0.5 pF on a
       node, 24 ns leaves about 0.2 LSB, and cal_a and cal_b carry different
       drain loads, so a cell near a threshold keeps a wrong MSB.
     - high
     - Each sense node at most 0.35 pF at ss including its resistor, and cal_b
       given dummy cal-switch drains to match cal_a.
     - search bench, which starts from discharged nodes after en and again
       after a restart, every corner with mismatch; dnl bench
   * - R5
     - model_agreement either compared two searches (a one-step code difference
       moves a transition by 0.5 LSB) or compared the same currents and could
       not fail.
     - high
     - The model is given the transistor trim codes and its DNL is compared with
       the DC points of the whole array. R13 tightens this.
     - calibration bench (the former dnl bench), model_agreement at every
       corner with five seeds
   * - R6
     - The noise line of the DNL budget ignored the cells' drain noise and
       understated kT/C.
     - medium
     - Noise carried at 0.10 LSB as an estimate from .noise at 125 C. The trim
       step error is carried as a deterministic 5%.
     - ``make noise`` (tt, 1.8 V, 125 C), recorded in doc/datasheet.rst: its
       estimate is 0.18 LSB at 3 sigma, over the 0.10 LSB line (R31); the
       calibration bench is noiseless
   * - R7
     - start sampled as a level restarts calibration when the host holds start
       until cal_done, and loops for ever when start is tied high.
     - medium
     - Only a rising edge of start acts.
     - logic testbench: start held through cal_done, start tied high, start
       during calibration
   * - R8
     - The flow timed setup and hold at one library each, missing the slower
       and faster ones.
     - medium
     - Setup at both ss libraries, hold at both ff libraries, worst reported.
     - flow bench, logic_setup and logic_hold
   * - R9
     - The planted faults named three targets, none a model figure.
     - medium
     - Four faults: trim bits 2 and 3 swapped (search_error), cascodes in triode
       (model sfdr), a source on a neighbour's cascode in the layout (lvs), SAR
       sign inverted (logic_bench).
     - the [[fault]] entries of signoff/kadwell.toml and
       signoff/unit_array.toml; the cascode fault is caught by the project
       row headroom_mv, not by sfdr (R32)
   * - R10
     - The CPU time table left out the whole bench's wait for bias start-up and
       the faults.
     - medium
     - Start applied after the measured start-up, faults added to the budget.
     - .ci/run prints the time of each configuration
   * - R11
     - A host leaves start high, takes en low and high again. If the
       previous-start register resets to 0, the first edge after en sees an
       edge, calibrates without bias, and ignores the real edge that follows.
     - high
     - The previous-start register resets to 1, so start must be seen low after
       en before an edge counts.
     - logic testbench case with en rising while start is high
   * - R12
     - If comp_en rises only at E0 of a restart, the preamplifier must power up
       and store its offset within the auto-zero while its inputs rise from 0 V.
       Every transistor bench calibrated once, so a cold restart was never run.
     - high
     - comp_en is low until E0 of every calibration, first or repeated, and the
       comparator is sized to wake within the auto-zero.
     - search bench: a second start after cal_done, the restart search judged
       with the first, every corner; logic testbench checks comp_en
   * - R13
     - Handing the model each cell's simulated current makes model_agreement
       check only that currents add up. A model without the pedestal would
       still agree.
     - medium
     - The model keeps the transistor trim codes but computes each cell
       current from its own equations, with the base current, trim bits,
       pedestal and output resistance read by the calibration bench (R22).
     - calibration bench, model_agreement; the model's pedestal, steps and
       output resistance come from the bench's own DC points

Review of the first landing
---------------------------

The first landing was reviewed from the waveforms of a fresh-clone CI run and
from DC runs of the core (R14 to R20), the revised plan was read again (R21 to
R25), and the settle waveforms were read once more (R26). The figures in the
last column that name no run come from the CI run of 7d9fa44, whose values
the CI run of 964c2af repeats for every row but power.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - output_sum read 3.2 to 3.9 LSB at every corner. The preamplifier's tail
       was a 32-unit source on the array's vbp, so its power-down 3 ns after
       cal_done kicked the array bias.
     - high
     - The comparator has a bias branch of its own (an lvt diode and a
       res_high_po, switched by comp_en) and no vbp port.
     - whole bench, output_sum at every corner
   * - R15
     - settle_fullscale took 13.0 ns at ss, 1.7 V, 125 C, because the
       switches' wells sat on vdd and the cascodes left saturation.
     - high
     - The switches are lvt 12/0.7 with their wells on vdd and the wide-swing
       bias was retuned. Full-scale settling is 6.4 ns at -40 C but still
       9.1 to 9.3 ns at 125 C, where the on switch leaves saturation at the top
       of the swing. Four attempts are recorded in doc/failures.rst, and the
       row stays open.
     - settle bench at ss, -40 C and 125 C; crossing runs in doc/crossings.rst
   * - R16
     - dnl_msb reached 0.512 LSB in one ff sample, from the comparator's
       residual offset (latch offset over a preamplifier gain of 4.5).
     - high
     - Two offset-stored stages ahead of the StrongARM, an lvt PMOS pair of
       gain about 4.5 and an NMOS lvt pair of gain about 6 (20 to 26 at tt, 14
       to 22 at ff, 125 C). One fixed seed still leaves up to 1.95 mV at ff,
       because the latch's firing kick undoes part of the second stage's
       stored offset. This stays open.
     - comparator bench, comp_offset_mv (project row, five seeds at every
       corner, listed in signoff/pending); calibration bench, dnl_msb
   * - R17
     - CI took 73 minutes for sign-off alone, a third of it the search bench and
       its fault.
     - high
     - The search rows ride on the calibration bench, the trim fault on a short
       trim bench, and a calibration starts once the bias has settled with its
       restart six cycles after cal_done.
     - each configuration's time printed by .ci/run
   * - R18
     - The leaf sheets were typed out as grids with a label on every pin.
     - medium
     - Every leaf sheet except the two regular source arrays is drawn with
       wires in signal-flow order. The generator types out only unit_array
       and binary_array.
     - reading each sheet as rendered by xschem
   * - R19
     - The bias generator drew about 400 uA, used res_xhigh_po, and had no
       stability run for its loops.
     - medium
     - Three NMOS mirrors and a 32-unit replica of the source under its own
       cascode set vbp, and a cascode diode at nine times the array's current
       density sets vbc. No resistors, 12 devices, about 71 uA, and 131 uA
       since the vbc diode was widened for R27. The replica
       loop is opened at its own pin (vbp_fb) for the stability bench.
     - stability bench, bias_stability at every corner; startup and power
       benches
   * - R20
     - With the clock stopped the dynamic drivers let their held bits leak.
     - low
     - Static latches in the drivers (R26).
     - stopped-clock run (make stopped-clock), recorded in doc/failures.rst
       and doc/datasheet.rst
   * - R21
     - The revised bench table still needed three waves of 14 to 16 minute
       runs on eight cores.
     - high
     - As R17, and the CI bar is 50 minutes with each configuration's time
       printed. The settle run now starts its steps at cycle 50, the startup
       run stops at 1.5 us and the long runs cap the ngspice step at 2 ns,
       and the decks with the logic keep the analog trtol of 7, which
       ngspice lowers to 1 wherever an XSPICE device is present. In the CI
       run of 7d9fa44 a whole run took 5 to 6 minutes and a calibration run
       7 to 9 minutes of a loaded core, and the CI run took 1313 s, 1299 s
       of it for kadwell. With the cell readings of model_agreement, the
       model and the flow, the CI runs of f4bb059, c94d629 and 964c2af took
       46, 38 and 37 minutes, with calibration runs of 10 to 16 minutes
       (doc/failures.rst), inside the 50-minute bar but over the 30
       minutes aimed at.
     - each configuration's time printed by .ci/run
   * - R22
     - model_agreement would have taken cell parameters from another deck,
       which draws other mismatch.
     - high
     - The calibration bench is to measure each cell's base current, trim
       steps, pedestal and output resistance in its own analog-only deck.
     - calibration bench, model_agreement, with the seed check comparing
       the idle outn of its two decks
   * - R23
     - Switch wells tied to their common source put the switch in triode
       above 0.28 V at ss, 125 C, so 15 common nodes would load the output.
     - high
     - No tied wells, so no well capacitance follows the output. A shared
       gate-low rail that tracks the lvt threshold was estimated to need more
       than 80 pF to hold the switch gates against each step's 1.3 pC of gate
       charge, and was not built. The output carries 0.13 pF at ss, -40 C but
       0.53 pF at ss, 125 C. This stays open with R15.
     - settle bench at ss, both temperatures; crossing runs
   * - R24
     - One preamplifier stage cannot give a gain of 20 with its drains low
       enough at ff, 125 C and a 0.41 V input.
     - medium
     - Two stages as in R16, the first with 0.25 V of drain headroom at
       ff, 125 C with a 0.41 V input.
     - comparator bench at both ends of the sense common mode, every corner;
       crossing runs
   * - R25
     - The largest code number under the reference as the ideal code is blind
       to a wrong trim-bit weight.
     - medium
     - The ideal code is the one whose current is the largest not above the
       reference, and search_error is the distance in steps of current.
     - calibration bench, search_error; trim bench, trim_steps (project row)
       and the trim_bits_swapped fault; measurement tests
   * - R26
     - Every clock edge moved the outputs by up to 0.41 LSB with no code
       change, from charge injected into the dynamic driver nodes.
     - high
     - The latch driver is a static latch written by a short pulse after
       each falling clock edge, with matched output stages whose pull-ups wait
       for the other side to fall, so the switch gates cross low. The cal
       input has a static latch of its own (c/cb, written by a pass gate on c
       and a clock and cal stack on cb), and gc is a static inverter of c, so
       no write device touches gc. Each pull-down stack has its gc device at
       the output and its latch device next to vss. Feedthrough is 0.038 LSB
       at tt, 0.029 at ss and 0.041 at ff (CI run of 7d0d0af, extracted
       array).
     - settle bench, feedthrough (project row, at most 0.1 LSB at every
       corner)

Review of the second landing
----------------------------

The CI run of cc749dd missed rows that the first landing had met. Its
calibration and whole-bench outputs were read again, and design runs of the
calibration decks with the bias, sense and comparator nodes saved gave the
cases below (doc/failures.rst has the runs).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - vbc settled with a time constant of about 350 ns, so precal_blocking
       read the start-up tail (0.59 LSB at tt, 0.92 at ff) and the first
       searches ran on a moving cascode bias.
     - high
     - The vbc diode and its mirror carry 80 uA at the same current density,
       with half the MOS capacitor. Start-up to 0.1 LSB is 186 to 300 ns and
       precal_blocking 0.025 to 0.090 LSB (CI run of 7d0d0af).
     - startup bench; whole bench, precal_blocking at every corner
   * - R28
     - The first search after power-up decided its first bit wrongly in two
       ss samples (search_error 1.58 and 1.23 steps, dnl_msb 0.82 and 0.57
       LSB), because the comparator's reset reference came from a 15 uA
       divider that could not charge the reset nodes from 0 V within the
       first auto-zero.
     - high
     - A 70 uA divider, on only while comp_en is high. Both ss samples now
       find the ideal code in the first search and the restart, and dnl_msb
       is 0.23 to 0.42 LSB (CI run of 7d0d0af).
     - calibration bench, search_error and dnl_msb (first search from a cold
       comparator, restart six cycles after cal_done); comparator bench
   * - R29
     - The total output current creeps by about 1 LSB over ten cycles after
       cal_done, because the hand-over kicks vbc through the cascodes' gate
       capacitance and vbc and vbp relax over about 70 ns (a DC-point deck
       design run at ss); 1.34 to 2.28 LSB in the CI run of 7d0d0af.
     - high
     - Not fixed. Faster vbc diodes shortened the start-up but not the
       creep. A buffered vbc or cascode gates out of reach of the hand-over
       are the options left, and output_sum stays in signoff/pending.
     - whole bench, output_sum at every corner
   * - R30
     - With the DC points held four cycles instead of two, the first MSB
       transition moves by 0.10 LSB, because the first points follow the
       segment that applies the trim word and still see the bias relaxation
       of R29. dnl_msb itself moved by 0.0003 LSB, as the worst transition
       lies elsewhere.
     - medium
     - The segment that applies the trim word lasts 12 cycles instead of 4.
       With the hold doubled no transition moves by more than 0.009 LSB
       (make dc-hold at 7bc462a).
     - make dc-hold (calibration bench at tt with KADWELL_DC_HOLD=4,
       samples 1 and 2), recorded in doc/failures.rst

Model, flow and datasheet
-------------------------

The model, the logic's flow and the noise estimate added three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The .noise estimate of the sense nodes and the preamplifier at tt,
       125 C gives 469 uV rms, 0.18 LSB at 3 sigma, against the DNL budget's
       0.10 LSB noise line. The drain noise of the selected cell's source and
       cascode dominates, and the cascode's noise passes above its source
       node's pole.
     - medium
     - Not fixed. With 0.18 LSB in the root sum the budget totals about
       0.50 LSB, with no margin left. The calibration bench is noiseless, so
       dnl_msb does not show it. Averaging several comparator decisions per
       bit, or a lower sense node bandwidth, are the options.
     - ``make noise``, recorded in doc/datasheet.rst
   * - R32
     - No slip in the cascode bias that leaves the unary cascodes in triode
       moves the model's sfdr: four slips left the cells at 1 to 10 Mohm and
       sfdr at 81.3 dBc, since 58 dBc needs some tens of kilohms per cell.
     - medium
     - The fault (the cascode diode drawn with W and L swapped) fails the
       project row headroom_mv on the short headroom bench: the cascodes'
       Vsd falls 148 mV under their vdsat at tt. It also drops the project
       row unary_rout, the smallest unary output resistance of the model
       bench's block runs, to 2.8 Mohm against the budget's 20 (tt, patched
       copy).
     - headroom bench, headroom_mv at every corner; model bench, unary_rout;
       the cascode_triode fault
   * - R33
     - The flow budgets comp_out at 6 ns after the clock edge that raises
       comp_fire (2 ns out of the logic, 4 ns for the latch and the SR
       latch), and the path from comp_out to the trim registers keeps 0.29 ns
       of setup slack at ss_n40C_1v60. No bench measures the comparator's
       decision delay from comp_fire.
     - low
     - Not changed. Registering the trim write enable one cycle earlier would
       leave comp_out one gate before the trim registers, if the latch needs
       more time.
     - flow bench, logic_setup


Review of the third landing
---------------------------

A reading of the third landing's pending list, configurations, README,
datasheet, failure notes and leaf sheets, and of a fresh-clone CI run of
43f0a2f, found R34 to R39. A second reading of the revised plan, with worked
cases from the kit's model cards and no simulation, found R40 to R44. R36,
R37, R42 and R44 concern the searches under noise and are not built yet;
their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The on switch had its gate at vss and a 0.7 um length, so it left
       saturation near the top of the swing and its cascode drain followed
       the output. The drains loaded the output (settle_fullscale 9.16 ns at
       ss, 1.7 V, 125 C; 11.06 and 8.85 ns at ff and fs, 1.7 V, 125 C,
       resistors high), and every code change moved many cascode drains at
       once and kicked vbc (output_sum 2.27 LSB at ff).
     - high
     - The switches' on level is the rail vsw from xschem/switch_rail.sch,
       which follows a copy of the output top less one Vsg of a switch copy.
       The drivers' pull-downs run from vsw, the switches are 36/0.35 (binary
       cells 0 to 3 at 4.5/0.35), the source unit is 1.0/1.0 (vdsat 0.21 V
       at ss, 125 C, against 0.35 V) and the cascode one 64/1.0 lvt device a
       cell, biased by a 9/1.0 diode that splits the room under the rail.
       The project row headroom_mv holds every source, cascode and on switch
       at least 50 mV over its own vdsat. In the CI run of 1f8d288:
       headroom_mv 71 to 149 mV over the five corners, settle_fullscale 7.21
       and 7.10 ns at ss, -40 C and 125 C, output_sum 0.45 to 0.55 LSB. At
       the crossing ff, 1.7 V, 125 C full-scale settling still takes 11.0 ns
       (doc/crossings.rst).
     - headroom bench, headroom_mv at tt, ss, ff and the crossings
       ff_hot_low_vdd and fs_hot_rhigh; settle bench at ss, both
       temperatures; settle at the crossings in doc/crossings.rst; whole
       bench, output_sum
   * - R35
     - Each cascode drain carried 90 to 107 fF of extracted wiring, because
       each of a cell's four segments had its cascode beside its source and
       d ran the length of the array; the cascodes put about 10 pF of gate on
       vbc.
     - medium
     - One cascode a cell in a row at the array's switch edge, with n-tap
       rows under and over it. The common-centroid wiring rides on s. make
       extract prints the wiring of every s and d net: 7.6 to 8.1 fF on d
       and 40 to 75 fF on s. The cascodes put 64 um2 of gate a cell on vbc,
       against about 200 um2.
     - unit_array configuration (DRC, LVS, cell_spread, the layout fault);
       the capacitances printed by ``make extract``
   * - R36
     - search_error counted the shortfall of current in nominal 0.5 LSB
       steps, so an adjacent code whose own step is 0.535 LSB read 1.07
       steps (ff sample 2) whenever the ideal code lies within the
       comparator's offset or noise of the reference.
     - medium
     - Not built yet. search_error is to become the distance in codes, with
       the shortfall in current printed beside it.
     - no test of the fix yet; the calibration bench shows the case (1.149
       steps in tt sample 2 of the CI run of 875aba6), and search_error
       stays on signoff/pending
   * - R37
     - The calibration bench is noiseless, while the .noise estimate gives
       0.18 LSB at 3 sigma at the comparator input (tt, 125 C). dnl_msb has
       not been shown with searches that decide under noise.
     - high
     - Not built yet. Seeded noise currents into cal_a and cal_b sized from
       the bench's own .noise, and more than one latch decision a bit if
       dnl_msb then misses.
     - no test yet; the calibration bench judges dnl_msb on noiseless
       searches (0.38 LSB worst in the CI run of 875aba6), and ``make
       noise`` gives the estimate
   * - R38
     - CI took about 290 CPU minutes; on a 2-core machine that is about
       145 minutes against CI's 120.
     - high
     - The calibration bench's DC points as operating points did not serve
       in ngspice, nor did looser tolerances, device bypass or a smooth
       clock (doc/failures.rst). A clocked cycle costs about nine times a
       cycle with the clock stopped, so the benches hold the clock still
       while the bias starts, the DC-point deck reads the untrimmed points
       and the model's trim steps with the clock stopped, the settle bench
       caps its step only where figures are read, the power bench stops its
       flow after clock tree synthesis and the cascode fault is aimed at the
       headroom bench. The CI run of 51e4273 took 150 CPU minutes for
       signoff/kadwell.toml (107 of them the 15 calibration runs) and 21
       minutes on 8 cores, against 315 and 46 for the CI run of 1f8d288; the
       CI runs of 35b4d99 and 875aba6 took 175 and 165 CPU minutes on the
       same cores, so the margin to 180 is thin. With the same benches the
       CI run of d1af80d took 305 run minutes on a machine that is slower
       a core, so this row is open again (ci_cpu_minutes on signoff/pending).
     - .ci/run's time lines
   * - R39
     - The README did not open with a table of results.
     - low
     - The README opens with the IP, its block diagram and a table of every
       row: limit, worst figure, met or not, source and run.
     - reading the README
   * - R40
     - Every on switch's source follows vsw, so a rail excursion dV that
       recovers with tr takes Cd dV / tr exp(-t / tr) from the outputs, where
       Cd is the d-node capacitance on that output. A 30 mV excursion that
       recovers in 2 ns with 1.4 pF of d nodes would leave about 0.6 LSB
       7 ns after the edge.
     - high
     - The rail is a flipped voltage follower with 15 pF of MIM capacitance
       on vsw and a damped loop, and the settle bench prints the rail's jump
       at a full-scale step, what is left of it 6 ns after the edge and its
       steepest slope from then on. With the compact cascodes the d nodes
       carry about 8 fF of wiring each. In the CI run of 1f8d288 the rail
       jumps by 40 to 56 mV at a full-scale step and, 6 ns later, moves by
       0.24 mV/ns at ss, 125 C and 0.39 mV/ns at ff (about 0.14 and 0.23 uA
       on 0.6 pF of d nodes), but by 0.56 mV/ns at tt and 0.77 mV/ns at ss,
       -40 C (about 0.34 and 0.46 uA); at the crossing ff, 1.7 V, 125 C it is
       2.2 mV/ns. By this estimate the requirement holds only at ss, 125 C
       and ff. The settling rows are met at ss; the
       crossing ff, 1.7 V, 125 C is not (doc/crossings.rst).
     - settle bench (settle_fullscale, feedthrough, the vsw figures), whole
       bench (output_sum, sum_step_lsb, sum_drift_lsb), power
   * - R41
     - The plan's CPU table missed its own bar: 290 - 15 x 6.5 is about 192
       CPU minutes before the headroom bench, the noise source and the rail.
     - high
     - See R38. The costed table rested on operating points that did not
       serve; the CI runs of 51e4273, 35b4d99 and 875aba6 took 150, 175 and
       165 CPU minutes without them.
     - .ci/run's time lines
   * - R42
     - The calibration deck's noise was to be sized from a make target that
       signoff never runs.
     - medium
     - Not built yet. The calibration bench is to run its own .noise.
     - no test yet; ``make noise`` is the only .noise run, outside CI
   * - R43
     - Operating points with a static clock leave each driver's latch to the
       solver, which may settle it either way.
     - medium
     - The calibration bench keeps its transient DC points, where the clock
       writes every latch. The headroom bench sets each latch with a
       .nodeset, skips gmin and source stepping, which dropped the nodesets,
       and fails if any switch gate lies more than 10 mV off its rail.
     - headroom bench (its gate check); calibration bench (seed check)
   * - R44
     - A noise voltage at the comparator input would be an ideal element in
       series between the sense pair and the preamplifier.
     - medium
     - Not built yet. Seeded noise currents from ground into cal_a and cal_b.
     - no test yet; no bench injects noise
   * - R45
     - en low with 20 uA still into iref leaves the cells conducting; start-up
       trims held across the temperature range can put dnl_msb over 0.5 LSB.
     - medium
     - No circuit change; no row sets either. The datasheet says both.
     - no project bench
