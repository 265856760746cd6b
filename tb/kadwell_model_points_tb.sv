`timescale 1ns / 1ps

// Settled DC levels of the model for a trim word and a list of codes
module kadwell_model_points_tb;

  logic        clk = 1'b0;
  logic [14:0] d_unary = '0;
  logic [5:0]  d_bin = '0;
  logic [59:0] trim = '0;
  logic        comp_out;

  kadwell_model model (
      .clk      (clk),
      .d_unary  (d_unary),
      .d_bin    (d_bin),
      .cal_sel  (15'd0),
      .cal_bin  (1'b0),
      .trim     (trim),
      .ped_on   (1'b1),
      .comp_en  (1'b0),
      .comp_az  (1'b0),
      .comp_fire(1'b0),
      .comp_out (comp_out)
  );

  always #5 clk = ~clk;

  initial begin
    string codes_path;
    int handle;
    int code;

    if (!$value$plusargs("trims=%h", trim))
      $fatal(1, "no +trims=HEX");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "no +codes=FILE");
    handle = $fopen(codes_path, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", codes_path);

    // Each code is held two cycles; the drivers take it at the falling edge
    // and the level is read at the second rising edge after that
    repeat (4) @(posedge clk);
    while ($fscanf(handle, "%d", code) == 1) begin
      d_unary = 15'((16'd1 << code[9:6]) - 16'd1);
      d_bin = code[5:0];
      repeat (2) @(posedge clk);
      $display("level %0d %.9e", code, model.vout_p - model.vout_n);
    end
    $fclose(handle);
    $finish;
  end

endmodule
