// controller reset test

`timescale 1ns / 1ps

module eb_reset_tb;

  localparam real PERIOD_NS = 488.28125;

  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic span = 1'b0;
  logic short_mode = 1'b1;
  logic comp = 1'b0;
  logic hold1, az1, reset, init, share, purge, excite, transfer1, sample2, integrate2, strobe;
  logic dac_p, dac_n, span_q, code_span, code_short, valid;
  logic [15:0] code;

  eb_controller controller (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  logic [35:0] outputs;
  assign outputs = {hold1, az1, reset, init, share, purge, excite, transfer1, sample2, integrate2, strobe,
                    dac_p, dac_n, span_q, code, code_span, code_short, valid};

  integer unknown = 0;

  // count output bits that are X or Z
  task automatic count_unknown(input string when);
    integer bit_index, here;
    here = 0;
    for (bit_index = 0; bit_index < 36; bit_index = bit_index + 1)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) here = here + 1;
    if (here > 0) $display("unknown outputs %s: %0d", when, here);
    unknown = unknown + here;
  endtask

  initial begin
    $display("reset test: reset from power-up");
    rst_n = 1'b0;
    #1;
    count_unknown("in reset before a clock");
    repeat (3) @(negedge clk);
    count_unknown("in reset with the clock running");

    // release reset and stay idle
    $display("reset test: release, idle");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    count_unknown("idle after release");

    // convert, then reset in the middle
    $display("reset test: reset during a conversion");
    enable = 1'b1;
    repeat (64 * 10 + 17) begin
      @(negedge clk);
      comp = ~comp;
      count_unknown("converting");
    end
    rst_n = 1'b0;
    #1;
    count_unknown("reset asserted mid-conversion");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
