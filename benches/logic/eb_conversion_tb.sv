// controller with real-number model

`timescale 1ns / 1ps

module eb_conversion_tb;

  localparam real PERIOD_NS = 488.28125;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic span = 1'b0;
  logic short_mode = 1'b1;
  logic comp;
  logic hold1, az1, reset, init, share, purge, excite, transfer1, sample2, integrate2, strobe;
  logic dac_p, dac_n, span_q, code_span, code_short, valid;
  logic [15:0] code;
  integer conversions = 1;
  integer done = 0;

  eb_controller controller (.*);

  eb_model model (
      .reset(reset),
      .transfer1(transfer1),
      .integrate2(integrate2),
      .strobe(strobe),
      .dac_p(dac_p),
      .dac_n(dac_n),
      .span_q(span_q),
      .comp(comp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // run the requested conversions
  initial begin
    integer span_bit, short_bit;
    if (!$value$plusargs("span=%d", span_bit)) $fatal(1, "eb_conversion_tb: missing plusarg +span");
    if (!$value$plusargs("short=%d", short_bit)) $fatal(1, "eb_conversion_tb: missing plusarg +short");
    void'($value$plusargs("conversions=%d", conversions));
    span       = span_bit[0];
    short_mode = short_bit[0];
    repeat (3) @(posedge clk);
    rst_n  = 1'b1;
    enable = 1'b1;
  end

  // report each code
  always @(posedge clk) begin
    if (valid) begin
      done = done + 1;
      $display("model_code = %0d", code);
      $display("peak_y1 = %0.6f", model.peak_y1);
      $display("peak_y2 = %0.6f", model.peak_y2);
      if (done == conversions) $finish;
    end
  end

  // bound the run by cycles
  initial begin
    #(PERIOD_NS * 64.0 * (8.0 + 260.0 * 4.0));
    $display("error: no valid code");
    $fatal(1);
  end

endmodule
