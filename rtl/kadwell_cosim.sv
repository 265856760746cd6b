`timescale 1ns / 1ps

// Single-vector view of kadwell_logic for ngspice d_cosim. Node k of the
// d_cosim input array drives pins_in[k], and pins_out[k] drives node k of its
// output array, as follows.
//   pins_in  0 clk | 1 en | 2 start | 3-12 code[0..9] | 13 comp_out
//   pins_out 0-14 d_unary[0..14] | 15-20 d_bin[0..5] | 21-35 cal_sel[0..14] | 36 cal_bin | 37-96 trim[0..59] | 97 ped_on | 98 comp_en | 99 comp_az | 100 comp_fire | 101 cal_done
// The Icarus shim handles at most 32 bits per port, so pins_out leaves the
// wrapper in 32-bit slices. They are declared in order, so ngspice still sees
// one 102-node output array.
module kadwell_cosim (
    input  logic [0:13] pins_in,
    output logic [0:31] pins_out_0,
    output logic [0:31] pins_out_1,
    output logic [0:31] pins_out_2,
    output logic [0:5]  pins_out_3
);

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
  logic [9:0]  code;
  logic [0:101] pins_out;

  for (genvar k = 0; k < 10; k++) begin : code_pins
    assign code[k] = pins_in[3 + k];
  end

  kadwell_logic logic_core (
      .clk      (pins_in[0]),
      .en       (pins_in[1]),
      .start    (pins_in[2]),
      .code     (code),
      .comp_out (pins_in[13]),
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

  // Bit 0 of every bus first
  always_comb begin
    for (int k = 0; k < 15; k++) pins_out[k] = d_unary[k];
    for (int k = 0; k < 6; k++) pins_out[15 + k] = d_bin[k];
    for (int k = 0; k < 15; k++) pins_out[21 + k] = cal_sel[k];
    pins_out[36] = cal_bin;
    for (int k = 0; k < 60; k++) pins_out[37 + k] = trim[k];
    pins_out[97]  = ped_on;
    pins_out[98]  = comp_en;
    pins_out[99]  = comp_az;
    pins_out[100] = comp_fire;
    pins_out[101] = cal_done;
  end

  assign pins_out_0 = pins_out[0:31];
  assign pins_out_1 = pins_out[32:63];
  assign pins_out_2 = pins_out[64:95];
  assign pins_out_3 = pins_out[96:101];

endmodule
