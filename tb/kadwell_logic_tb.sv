`timescale 1ns / 1ps

// Self-checking testbench of kadwell_logic around the real-number model of the analog core
module kadwell_logic_tb;

  localparam real PERIOD    = 10.0;
  localparam real LSB_AMPS  = 62.5e-6 / 64.0;
  localparam real UNTRIMMED = 60.25;
  localparam real TRIM_STEP = 0.5;
  localparam real PEDESTAL  = 0.25;
  localparam int  CAL_CYCLES = 240;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b1;
  logic [9:0]  code = '0;
  logic        comp_out;
  logic [14:0] d_unary;
  logic [5:0]  d_bin;
  logic [14:0] cal_sel;
  logic        cal_bin;
  logic [59:0] trim;
  logic        ped_on;
  logic        comp_en;
  logic        comp_az;
  logic        comp_fire;
  logic        cal_done;

  kadwell_logic dut (
      .clk      (clk),
      .en       (en),
      .start    (start),
      .code     (code),
      .comp_out (comp_out),
      .d_unary  (d_unary),
      .d_bin    (d_bin),
      .cal_sel  (cal_sel),
      .cal_bin  (cal_bin),
      .trim     (trim),
      .ped_on   (ped_on),
      .comp_en  (comp_en),
      .comp_az  (comp_az),
      .comp_fire(comp_fire),
      .cal_done (cal_done)
  );

  kadwell_model model (
      .clk      (clk),
      .d_unary  (d_unary),
      .d_bin    (d_bin),
      .cal_sel  (cal_sel),
      .cal_bin  (cal_bin),
      .trim     (trim),
      .ped_on   (ped_on),
      .comp_en  (comp_en),
      .comp_az  (comp_az),
      .comp_fire(comp_fire),
      .comp_out (comp_out)
  );

  int failures = 0;
  int unknown_outputs = 0;

  // Cell deficits in LSB, two sets. Cell 3 needs trim code 15 and cell 4
  // needs code 0 in both. No value may land the reference exactly on a trim
  // step, so the floor code is unambiguous.
  real deficit_sets[2][15] = '{
      '{0.0, 1.3, -0.6, 4.4, -3.9, 2.1, -2.2, 0.7, -1.4, 3.3, -3.1, 1.8, -0.9, 2.9, 0.4},
      '{0.6, 3.1, -0.7, 4.6, -3.7, -2.9, 3.5, -1.2, 0.9, -2.0, 2.3, -0.4, 1.5, 0.2, -0.1}};
  real deficit[15];

  logic [3:0]  ideal[15];
  logic [59:0] expected_trims = '0;
  logic        expect_idle = 1'b0;
  logic        expected_done = 1'b0;
  realtime     start_edge_time;
  realtime     done_rise_time;

  always #(PERIOD / 2) clk = ~clk;

  // Reporting
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [14:0] thermometer(input logic [3:0] level);
    return 15'((16'd1 << level) - 16'd1);
  endfunction

  // Cell current as the comparator sees it, against the binary segment plus
  // the reference LSB on the other side, in LSB
  function automatic real cell_current(input int index, input logic [3:0] trim_code);
    return model.unary_current(index, trim_code, 1'b0, 0.0) / LSB_AMPS;
  endfunction

  function automatic real reference_side();
    real sum;
    sum = model.reference_current;
    for (int binary = 0; binary < 6; binary++)
      sum += model.binary_current(binary, 0.0);
    return sum / LSB_AMPS;
  endfunction

  function automatic logic [3:0] trim_of(input logic [59:0] trims, input int index);
    return trims[4 * index +: 4];
  endfunction

  // Trial code of comparison k: bits already decided plus the bit under test
  function automatic logic [3:0] trial_code(input logic [3:0] final_code, input int k);
    logic [3:0] decided;
    decided = final_code & ~(4'hf >> k);
    return decided | (4'b1000 >> k);
  endfunction

  // The model's cells for one deficit set: nominal binary cells and loads,
  // flat currents, a comparator with no offset or noise
  task automatic write_cells(input int set, input string path);
    int handle;
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", path);
    for (int index = 0; index < 15; index++) begin
      $fdisplay(handle, "unary_iv %0d 0.0 %.9e", index, (UNTRIMMED - deficit_sets[set][index]) * LSB_AMPS);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        $fdisplay(handle, "unary_step %0d %0d %.9e", index, bit_index, TRIM_STEP * (1 << bit_index) * LSB_AMPS);
      $fdisplay(handle, "unary_pedestal %0d %.9e", index, PEDESTAL * LSB_AMPS);
    end
    for (int binary = 0; binary < 6; binary++)
      $fdisplay(handle, "binary_iv %0d 0.0 %.9e", binary, (1 << binary) * LSB_AMPS);
    $fdisplay(handle, "reference %.9e", LSB_AMPS);
    $fdisplay(handle, "load_p 500\nload_n 500\ncap_p 1e-12\ncap_n 1e-12");
    $fdisplay(handle, "sense_a 8000\nsense_b 8000\nsense_cap_a 0.35e-12\nsense_cap_b 0.35e-12");
    $fdisplay(handle, "comp_offset 0\ncomp_noise 0");
    $fclose(handle);
  endtask

  // Largest code whose current stays below the reference
  task automatic load_deficits(input int set);
    string folder;
    string path;
    if (!$value$plusargs("folder=%s", folder))
      folder = ".";
    path = $sformatf("%s/cells_%0d.txt", folder, set);
    write_cells(set, path);
    model.load(path);
    for (int index = 0; index < 15; index++) begin
      ideal[index] = 4'd0;
      for (int trial = 0; trial < 16; trial++) begin
        check(cell_current(index, 4'(trial)) != reference_side(), $sformatf("cell %0d deficit ties a trim step", index));
        if (cell_current(index, 4'(trial)) < reference_side())
          ideal[index] = 4'(trial);
      end
    end
    check(ideal[3] == 4'd15 && ideal[4] == 4'd0, "deficits miss an end of the trim range");
  endtask

  // Array state at each comparison; the model's comparator decides on the
  // array as it stood over the cycle before the fire edge, because the last
  // fire edge already hands cell 14 back to outn.
  logic [14:0] settled_sel;
  logic        settled_ped;
  logic        settled_bin;

  always @(negedge clk) begin
    settled_sel = cal_sel;
    settled_ped = ped_on;
    settled_bin = cal_bin;
  end

  always @(posedge comp_fire) begin
    int count;
    count = 0;
    for (int index = 0; index < 15; index++)
      if (settled_sel[index] === 1'b1)
        count++;
    check(count == 1, $sformatf("cal_sel %b not one-hot before comp_fire", settled_sel));
    check(settled_bin === 1'b1 && settled_ped === 1'b0, "cal_bin low or ped_on high before comp_fire");
    check(comp_en === 1'b1 && comp_az === 1'b0, "comparator not enabled or still zeroing at comp_fire");
  end

  // Code source
  always @(negedge clk) code <= 10'($urandom);

  // Code gate and idle state, every cycle
  logic [9:0] code_sampled = '0;

  always @(posedge clk) begin
    logic [9:0] applied;
    applied = code_sampled;
    code_sampled = code;
    #1;
    if (en) begin
      if (cal_done === 1'b1)
        check(d_unary === thermometer(applied[9:6]) && d_bin === applied[5:0],
              $sformatf("d_unary %b d_bin %b do not follow code %b", d_unary, d_bin, applied));
      else
        check(d_unary === '0 && d_bin === '0, "code reaches the switches without cal_done");

      if (expect_idle) begin
        check(comp_en === 1'b0 && comp_az === 1'b0 && comp_fire === 1'b0, "comparator active while idle");
        check(cal_sel === '0 && cal_bin === 1'b0, "calibration switches set while idle");
        check(cal_done === expected_done, $sformatf("cal_done %b while idle, expected %b", cal_done, expected_done));
        check(ped_on === expected_done, $sformatf("ped_on %b while idle", ped_on));
        check(trim === expected_trims, $sformatf("trims %h changed while idle, expected %h", trim, expected_trims));
      end
    end
  end

  always @(posedge cal_done) done_rise_time = $realtime;

  // Reset checks
  task automatic check_reset_values();
    check(d_unary === '0 && d_bin === '0 && cal_sel === '0 && cal_bin === 1'b0, "switch outputs not reset");
    check(trim === '0 && ped_on === 1'b0 && cal_done === 1'b0, "trims, ped_on or cal_done not reset");
    check(comp_en === 1'b0 && comp_az === 1'b0 && comp_fire === 1'b0, "comparator outputs not reset");
  endtask

  task automatic count_unknown_outputs();
    logic [101:0] outputs;
    outputs = {d_unary, d_bin, cal_sel, cal_bin, trim, ped_on, comp_en, comp_az, comp_fire, cal_done};
    for (int position = 0; position < 102; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %0.1f ns: output bit %0d is %b", $realtime, position, outputs[position]);
      end
  endtask

  task automatic raise_en();
    @(negedge clk) en = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknown_outputs();
    check_reset_values();
  endtask

  // Raise start half a cycle ahead of edge S and return at S
  task automatic raise_start();
    @(negedge clk) start = 1'b1;
    expect_idle = 1'b0;
    @(posedge clk);
    start_edge_time = $realtime;
  endtask

  task automatic start_pulse();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Cycle-by-cycle check of one calibration, called at edge S
  task automatic follow_calibration();
    logic [59:0] trims_before;
    logic [9:0]  handover_code;
    int active;
    int k;
    int phase;

    trims_before = expected_trims;
    for (int n = 0; n <= CAL_CYCLES; n++) begin
      if (n > 0)
        @(posedge clk);
      #1;
      active = n / 16;
      k = (n / 4) % 4;
      phase = n % 4;

      if (n < CAL_CYCLES) begin
        check(cal_done === 1'b0 && comp_en === 1'b1, $sformatf("S+%0d: cal_done %b comp_en %b", n, cal_done, comp_en));
        check(comp_az === (phase < 2) && comp_fire === (phase == 3),
              $sformatf("S+%0d: comp_az %b comp_fire %b", n, comp_az, comp_fire));
        if (n < CAL_CYCLES - 1)
          check(cal_sel === 15'(1 << active) && cal_bin === 1'b1 && ped_on === 1'b0,
                $sformatf("S+%0d: cal_sel %b cal_bin %b ped_on %b", n, cal_sel, cal_bin, ped_on));
        else begin
          check(cal_sel === '0 && cal_bin === 1'b0 && ped_on === 1'b1,
                $sformatf("hand-over S+%0d: cal_sel %b cal_bin %b ped_on %b", n, cal_sel, cal_bin, ped_on));
          handover_code = code;
        end

        for (int other = 0; other < 15; other++) begin
          if (other < active)
            check(trim_of(trim, other) === ideal[other],
                  $sformatf("S+%0d: cell %0d trim %0d, expected %0d", n, other, trim_of(trim, other), ideal[other]));
          else if (other > active)
            check(trim_of(trim, other) === trim_of(trims_before, other),
                  $sformatf("S+%0d: waiting cell %0d trim changed to %0d", n, other, trim_of(trim, other)));
          else
            check(trim_of(trim, active) === trial_code(ideal[active], k),
                  $sformatf("S+%0d: cell %0d trial %b, expected %b", n, active, trim_of(trim, active), trial_code(ideal[active], k)));
        end
      end else begin
        check(cal_done === 1'b1 && done_rise_time == start_edge_time + CAL_CYCLES * PERIOD,
              $sformatf("cal_done %b, rose at %0.1f ns, expected %0.1f ns", cal_done, done_rise_time,
                        start_edge_time + CAL_CYCLES * PERIOD));
        check(comp_en === 1'b0 && comp_az === 1'b0 && comp_fire === 1'b0, "comparator still active at cal_done");
        check(cal_sel === '0 && cal_bin === 1'b0 && ped_on === 1'b1,
              $sformatf("at cal_done: cal_sel %b cal_bin %b ped_on %b", cal_sel, cal_bin, ped_on));
        check(d_unary === thermometer(handover_code[9:6]) && d_bin === handover_code[5:0],
              $sformatf("at cal_done: d_unary %b d_bin %b, code %b", d_unary, d_bin, handover_code));
        for (int other = 0; other < 15; other++)
          check(trim_of(trim, other) === ideal[other],
                $sformatf("final trim of cell %0d is %0d, expected %0d", other, trim_of(trim, other), ideal[other]));
      end
    end

    for (int other = 0; other < 15; other++)
      expected_trims[4 * other +: 4] = ideal[other];
    expected_done = 1'b1;
    expect_idle = 1'b1;
  endtask

  initial begin
    load_deficits(0);

    // Start left high through reset and tied high afterwards
    repeat (5) @(posedge clk);
    #1 check_reset_values();
    raise_en();
    expect_idle = 1'b1;
    repeat (300) @(posedge clk);

    // First calibration, start held high through cal_done
    @(negedge clk) start = 1'b0;
    repeat (2) @(posedge clk);
    raise_start();
    follow_calibration();
    repeat (60) @(posedge clk);
    @(negedge clk) start = 1'b0;
    repeat (40) @(posedge clk);

    // Recalibration with other deficits, start edges during it ignored
    load_deficits(1);
    raise_start();
    fork
      follow_calibration();
      begin
        @(negedge clk) start = 1'b0;
        repeat (30) @(posedge clk);
        start_pulse();
        repeat (90) @(posedge clk);
        start_pulse();
        repeat (116) @(posedge clk);
        start_pulse();
      end
    join
    repeat (40) @(posedge clk);

    // en low mid-calibration
    load_deficits(0);
    raise_start();
    @(negedge clk) start = 1'b0;
    repeat (100) @(posedge clk);
    #3 en = 1'b0;
    #0.1 check_reset_values();
    expected_trims = '0;
    expected_done = 1'b0;
    repeat (5) @(posedge clk);
    raise_en();
    expect_idle = 1'b1;
    repeat (300) @(posedge clk);

    // Calibration again after that reset
    raise_start();
    fork
      follow_calibration();
      @(negedge clk) start = 1'b0;
    join
    repeat (40) @(posedge clk);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(200_000);
    check(0, "timeout");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
