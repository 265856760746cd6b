`timescale 1ns / 1ps

// Start-up trim and code path of the Kadwell DAC. A rising edge on start runs
// a 4-bit successive-approximation search on each of the 15 unary cells in
// turn, 16 cycles per cell, comparing the cell against the reference through
// the shared comparator. Until that search ends (cal_done) the code register
// is gated off, so every cell sits on outn. After it, d_unary and d_bin follow
// the thermometer-decoded code one cycle after it is sampled.
module kadwell_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        start,
    input  logic [9:0]  code,
    input  logic        comp_out,
    output logic [14:0] d_unary,
    output logic [5:0]  d_bin,
    output logic [14:0] cal_sel,
    output logic        cal_bin,
    output logic [59:0] trim,
    output logic        ped_on,
    output logic        comp_en,
    output logic        comp_az,
    output logic        comp_fire,
    output logic        cal_done
);

  localparam logic [7:0] LAST_FIRE = 8'd239;
  localparam logic [7:0] LAST_STEP = 8'd240;

  logic       start_prev;
  logic       busy;
  logic [7:0] step;
  logic [9:0] code_q;

  logic       start_edge;
  logic [7:0] step_next;
  logic [3:0] cell_next;
  logic [1:0] bit_next;
  logic       done_next;

  function automatic logic [14:0] thermometer(input logic [3:0] level);
    for (int k = 0; k < 15; k++)
      thermometer[k] = (k < level);
  endfunction

  // Sequencing
  assign start_edge = start && !start_prev;
  assign step_next  = busy ? step + 8'd1 : 8'd0;
  assign cell_next  = step_next[7:4];
  assign bit_next   = ~step_next[3:2];
  assign done_next  = (busy && step_next == LAST_STEP) || (cal_done && !start_edge);

  // start_prev resets high so that a start already high at en is not an edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      start_prev <= 1'b1;
      busy       <= 1'b0;
      step       <= '0;
      code_q     <= '0;
      d_unary    <= '0;
      d_bin      <= '0;
      cal_sel    <= '0;
      cal_bin    <= 1'b0;
      trim       <= '0;
      ped_on     <= 1'b0;
      comp_en    <= 1'b0;
      comp_az    <= 1'b0;
      comp_fire  <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      start_prev <= start;
      code_q     <= code;

      // Code gate
      if (done_next) begin
        d_unary <= thermometer(code_q[9:6]);
        d_bin   <= code_q[5:0];
      end else begin
        d_unary <= '0;
        d_bin   <= '0;
      end

      cal_done <= done_next;

      if (busy || start_edge) begin
        step <= step_next;

        // Decide the bit that was fired one cycle ago
        if (busy && step[1:0] == 2'd3 && !comp_out)
          trim[{step[7:4], ~step[3:2]}] <= 1'b0;

        // Next trial bit, bits below it cleared on the first comparison
        if (step_next < LAST_STEP && step_next[1:0] == 2'd0) begin
          if (step_next[3:2] == 2'd0)
            trim[{cell_next, 2'b00} +: 4] <= 4'b1000;
          else
            trim[{cell_next, bit_next}] <= 1'b1;
        end

        // The last fire edge also hands cell 14 back to outn and raises the
        // pedestal, because the next edge already applies the code.
        if (step_next < LAST_FIRE) begin
          cal_sel <= 15'd1 << cell_next;
          cal_bin <= 1'b1;
          ped_on  <= 1'b0;
        end else begin
          cal_sel <= '0;
          cal_bin <= 1'b0;
          ped_on  <= 1'b1;
        end

        comp_az   <= step_next < LAST_STEP && !step_next[1];
        comp_fire <= step_next[1:0] == 2'd3;

        if (step_next == LAST_STEP) begin
          busy    <= 1'b0;
          comp_en <= 1'b0;
        end else begin
          busy    <= 1'b1;
          comp_en <= 1'b1;
        end
      end
    end
  end

endmodule
