`timescale 1ns / 1ps

// The logic around the real-number model: one calibration, then the coherent
// test sine, sampled once a cycle 0.5 ns before the falling clock edge
module kadwell_model_tb;

  localparam int  RECORD = 8192;
  localparam int  LATENCY = 3;
  localparam int  TIMEOUT_CYCLES = 1000;
  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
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

  kadwell_logic logic_core (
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

  kadwell_model analog (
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

  initial begin
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = ~clk;
  end

  logic [9:0] codes[RECORD];
  realtime    start_edge_time;
  realtime    done_time;
  int         record_file;
  int         codes_file;
  int         value;
  string      codes_path;
  string      record_path;

  // Settled sense voltages of one unary cell at a trim code, and of the
  // binary segment with the reference, as the comparator sees them
  function automatic real sense_difference(int index, logic [3:0] code_value);
    real va = 0.0;
    real vb = 0.0;
    real sum;
    for (int k = 0; k < 8; k++) begin
      va = analog.sense_a * analog.unary_current(index, code_value, 1'b0, va);
      sum = analog.reference_current;
      for (int j = 0; j < 6; j++)
        sum += analog.binary_current(j, vb);
      vb = analog.sense_b * sum;
    end
    return vb - va + analog.comp_offset;
  endfunction

  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("record=%s", record_path))
      $fatal(1, "kadwell_model_tb: give +codes=PATH and +record=PATH");
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "kadwell_model_tb: cannot open %s", codes_path);
    for (int n = 0; n < RECORD; n++)
      if ($fscanf(codes_file, "%d", value) != 1 || value < 0 || value > 1023)
        $fatal(1, "kadwell_model_tb: %s has no code %0d", codes_path, n);
      else
        codes[n] = 10'(value);
    $fclose(codes_file);

    // en, then a start edge half a cycle ahead of edge S
    repeat (3) @(negedge clk);
    en = 1'b1;
    repeat (5) @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    start_edge_time = $realtime;

    fork
      begin
        @(posedge cal_done);
        done_time = $realtime;
      end
      begin
        repeat (TIMEOUT_CYCLES) @(posedge clk);
        $fatal(1, "kadwell_model_tb: no cal_done within %0d cycles", TIMEOUT_CYCLES);
      end
    join_any
    disable fork;
    $display("cal_cycles = %0d", $rtoi((done_time - start_edge_time) / PERIOD + 0.5));

    for (int i = 0; i < 15; i++) begin
      int ideal;
      ideal = 0;
      for (int c = 0; c < 16; c++)
        if (sense_difference(i, 4'(c)) > 0.0)
          ideal = c;
      $display("# cell %0d trim %0d, floor code from the model's own currents %0d", i, trim[4 * i +: 4], ideal);
    end

    // Code c goes to the pin at the falling edge of iteration c, and its
    // output is read 0.5 ns before the falling edge of iteration c + LATENCY.
    record_file = $fopen(record_path, "w");
    if (record_file == 0)
      $fatal(1, "kadwell_model_tb: cannot write %s", record_path);
    $fdisplay(record_file, "sample vdiff");
    for (int c = 0; c < RECORD + LATENCY; c++) begin
      @(posedge clk);
      #(PERIOD / 2 - 0.5);
      if (c >= LATENCY)
        $fdisplay(record_file, "%0d %.9e", c - LATENCY, analog.vout_p - analog.vout_n);
      #0.5;
      code = codes[c % RECORD];
    end
    $fclose(record_file);
    $finish;
  end

endmodule
