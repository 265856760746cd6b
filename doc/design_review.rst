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
     - dnl bench, model_agreement (not built yet, listed in signoff/pending)
   * - R6
     - The noise line of the DNL budget ignored the cells' drain noise and
       understated kT/C.
     - medium
     - Noise carried at 0.10 LSB as an estimate from .noise at 125 C. The trim
       step error is carried as a deterministic 5%.
     - .noise make target (not built yet, listed in signoff/pending); the dnl
       bench is noiseless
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
     - flow bench, logic_setup and logic_hold (not built yet, listed in
       signoff/pending)
   * - R9
     - The planted faults named three targets, none a model figure.
     - medium
     - Four faults: trim bits 2 and 3 swapped (search_error), cascodes in triode
       (model sfdr), a source on a neighbour's cascode in the layout (lvs), SAR
       sign inverted (logic_bench).
     - the [[fault]] entries of signoff/kadwell.toml; the cascode and layout
       faults are listed in signoff/pending until the model and the layout exist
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
     - In dnl the model keeps the transistor trim codes but computes each cell
       current from the model bench's own parameters (base current, trim bits,
       pedestal, output resistance).
     - dnl bench, model_agreement (model not built yet, listed in
       signoff/pending)
