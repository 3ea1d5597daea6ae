// controller wrapper for ngspice co-simulation

`timescale 1ns / 1ps

module eb_cosim #(
    parameter int WARMUP_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic span,
    input  logic short_mode,
    input  logic comp,
    output logic hold1,
    output logic az1,
    output logic reset,
    output logic init,
    output logic share,
    output logic purge,
    output logic excite,
    output logic transfer1,
    output logic sample2,
    output logic integrate2,
    output logic strobe,
    output logic dac_p,
    output logic dac_n,
    output logic span_q,
    output logic valid
);

  logic [15:0] code;
  logic code_span, code_short;

  eb_controller #(.WARMUP_CYCLES(WARMUP_CYCLES)) controller (.*);

  // report each code with its time
  always @(posedge clk)
    if (valid) $display("cosim code %0d span %0d short %0d at %0t", code, code_span, code_short, $time);

  // report every decision that the decimator takes
  always @(posedge clk)
    if (controller.decide)
      $display("cosim decision %0d cycle %0d at %0t", controller.comp_q, controller.cycle, $time);

endmodule
