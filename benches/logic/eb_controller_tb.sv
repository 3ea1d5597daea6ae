// controller self-checking testbench

`timescale 1ns / 1ps

module eb_controller_tb;

  localparam real PERIOD_NS = 488.28125;
  localparam int WARMUP = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic span = 1'b0;
  logic short_mode = 1'b1;
  logic comp;
  logic hold1, az1, reset, share, purge, excite, transfer1, sample2, integrate2, strobe;
  logic dac_p, dac_n, span_q, code_span, code_short, valid;
  logic [15:0] code;

  integer failures = 0;

  eb_controller #(.WARMUP_CYCLES(WARMUP)) controller (.*);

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

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // phase table in half periods: on edge, off edge
  function automatic logic expected_phase(input int phase, input int half, input logic first);
    case (phase)
      0: expected_phase = half < 11;
      1: expected_phase = half >= 1 && half < 10;
      2: expected_phase = first && half >= 2 && half < 8;
      3: expected_phase = half >= 1 && half < 14;
      4: expected_phase = half >= 1 && half < 9;
      5: expected_phase = half >= 12 && half < 14;
      6: expected_phase = half >= 16 && half < 48;
      7: expected_phase = half >= 50 && half < 82;
      8: expected_phase = half >= 84 && half < 116;
      default: expected_phase = half >= 118 && half < 120;
    endcase
  endfunction

  // track the cycle grid from the first rising edge of hold1
  real cycle_start_ns = -1;
  integer cycle_index = 0;
  logic first_of_conversion = 1'b1;
  integer cycles_in_conversion = 32;
  logic checking_phases = 1'b0;

  logic [9:0] phases;
  assign phases = {strobe, integrate2, sample2, transfer1, excite, purge, share, reset, az1, hold1};

  // compare every phase a quarter period into each half period
  always begin
    #(PERIOD_NS / 4.0);
    if (checking_phases && cycle_start_ns >= 0.0) begin : check_phases
      real offset_ns;
      int half, phase;
      offset_ns = $realtime - cycle_start_ns;
      half = $rtoi(offset_ns / (PERIOD_NS / 2.0)) % 128;
      for (phase = 0; phase < 10; phase = phase + 1)
        if (phases[phase] !== expected_phase(phase, half, first_of_conversion))
          fail($sformatf("phase %0d is %b in half period %0d", phase, phases[phase], half));
    end
    #(PERIOD_NS / 4.0);
  end

  // check exclusive phases at every change
  always @(phases or dac_p or dac_n) begin
    #1;
    if (dac_p && dac_n) fail("dac_p and dac_n both high");
    if (share && transfer1) fail("share overlaps transfer1");
    if (purge && !share) fail("purge outside share");
    if (az1 && !hold1) fail("az1 outside hold1");
    if (excite && transfer1) fail("excite overlaps transfer1");
    if (excite && !share) fail("excite outside share");
    if (sample2 && integrate2) fail("sample2 overlaps integrate2");
  end

  // recompute the code from the decisions
  integer decisions = 0;
  integer sum1 = 0;
  integer sum2 = 0;
  logic expect_span, expect_short;

  always @(posedge clk) begin
    if (controller.state == 2'd2 && controller.period == 6'd60) begin
      if (decisions < cycles_in_conversion - 1) begin
        sum1 = sum1 + (comp ? 1 : 0);
        sum2 = sum2 + sum1;
      end
      decisions = decisions + 1;
    end
  end

  // judge each code against the decisions and the pins at its start
  always @(posedge clk) begin
    if (valid) begin
      if (code !== cycles_in_conversion / 2 + sum2)
        fail($sformatf("code %0d, decisions give %0d", code, cycles_in_conversion / 2 + sum2));
      if (code_span !== expect_span) fail("code_span differs from the span at the start");
      if (code_short !== expect_short) fail("code_short differs from short_mode at the start");
      decisions = 0;
      sum1 = 0;
      sum2 = 0;
    end
  end

  // measure the cycle grid from hold1
  always @(posedge hold1) begin
    cycle_start_ns = $realtime;
    cycle_index = cycle_index + 1;
  end

  // watch dac during the first cycle of a conversion
  always @(posedge transfer1) begin
    #1;
    if (first_of_conversion && (dac_p || dac_n)) fail("reference charge in a first cycle");
  end

  // run one conversion and return its code
  task automatic convert(input real ratio, input logic span_bit, input logic short_bit, output integer result);
    model.ratio_mvv = ratio;
    span       = span_bit;
    short_mode = short_bit;
    @(posedge valid);
    result = code;
    @(negedge clk);
  endtask

  // ideal code of an input
  function automatic real ideal_code(input real ratio, input logic span_bit, input integer cycles);
    real full_scale, mid;
    full_scale = span_bit ? 62.5 : 15.625;
    mid = cycles * (cycles + 1) / 4.0;
    ideal_code = mid * (1.0 + ratio / full_scale);
  endfunction

  // keep the expected pins and first-cycle flag in step with the controller
  always @(posedge clk) begin
    if (controller.period == 6'd0 && controller.state != 2'd0) begin
      first_of_conversion = (controller.state == 2'd1) || (controller.cycle == 8'd0);
      if (controller.state == 2'd2 && controller.cycle == 8'd0) begin
        expect_span  = controller.span_q;
        expect_short = controller.short_q;
        cycles_in_conversion = controller.short_q ? 32 : 256;
      end
    end
  end

  real ratio_points[3] = '{5.0, 0.0, -7.0};
  integer result, start_ns, valid_ns;
  real ratio;
  integer index;

  initial begin
    $display("controller testbench: reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if (hold1 || share || excite || transfer1 || valid) fail("phases active while disabled");

    // time the first code after enable
    $display("controller testbench: warm-up and first code");
    model.ratio_mvv = 5.0;
    enable = 1'b1;
    start_ns = $realtime;
    checking_phases = 1'b1;
    @(posedge valid);
    valid_ns = $realtime;
    if ((valid_ns - start_ns) / PERIOD_NS < 64 * (WARMUP + 32) - 3 || (valid_ns - start_ns) / PERIOD_NS > 64 * (WARMUP + 32) + 3)
      fail($sformatf("first code after %0.1f periods", (valid_ns - start_ns) / PERIOD_NS));
    if (controller.period != 6'd63) fail("valid outside period 63");
    @(posedge clk);
    #1;
    if (valid) fail("valid longer than one clock");

    // convert in both spans
    $display("controller testbench: conversions against the ideal code");
    foreach (ratio_points[index]) begin
      convert(ratio_points[index], 1'b0, 1'b1, result);
      convert(ratio_points[index], 1'b0, 1'b1, result);
      if ($abs(result - ideal_code(ratio_points[index], 1'b0, 32)) > 2.0)
        fail($sformatf("narrow %0.1f mV/V gives %0d", ratio_points[index], result));
      convert(4.0 * ratio_points[index], 1'b1, 1'b1, result);
      convert(4.0 * ratio_points[index], 1'b1, 1'b1, result);
      if ($abs(result - ideal_code(4.0 * ratio_points[index], 1'b1, 32)) > 2.0)
        fail($sformatf("wide %0.1f mV/V gives %0d", 4.0 * ratio_points[index], result));
    end

    // clamp inputs of twice the span
    $display("controller testbench: overload of both signs");
    convert(20.0, 1'b0, 1'b1, result);
    convert(20.0, 1'b0, 1'b1, result);
    if (result < 510) fail($sformatf("+20 mV/V overload gives %0d", result));
    convert(-20.0, 1'b0, 1'b1, result);
    convert(-20.0, 1'b0, 1'b1, result);
    if (result > 18) fail($sformatf("-20 mV/V overload gives %0d", result));

    // toggle both pins inside a conversion
    $display("controller testbench: pins changed mid-conversion");
    model.ratio_mvv = 5.0;
    span = 1'b0;
    short_mode = 1'b1;
    @(posedge valid);
    repeat (64 * 16 + 6) @(posedge clk);
    #(PERIOD_NS / 8.0);
    span = 1'b1;
    short_mode = 1'b0;
    @(posedge valid);
    if (code_span !== 1'b0 || code_short !== 1'b1) fail("mid-conversion pins acted on the running conversion");
    if ($abs(code - ideal_code(5.0, 1'b0, 32)) > 2.0) fail($sformatf("code %0d after the pin change", code));
    repeat (64 * 8) @(negedge clk);
    span = 1'b0;
    short_mode = 1'b1;
    @(posedge valid);
    if (code_span !== 1'b1 || code_short !== 1'b0) fail("new pins missed the next conversion");
    if ($abs(code - ideal_code(5.0, 1'b1, 256)) > 2.0) fail($sformatf("long wide code %0d", code));

    // stop and restart with a warm-up
    $display("controller testbench: disable and restart");
    repeat (64 * 3) @(negedge clk);
    enable = 1'b0;
    @(posedge valid);
    if (code_span !== 1'b0 || code_short !== 1'b1) fail("pins changed mid-conversion missed the next conversion");
    checking_phases = 1'b0;
    repeat (70) @(negedge clk);
    if (hold1 || share || excite || transfer1) fail("phases active after disable");
    cycle_start_ns = -1.0;
    enable = 1'b1;
    start_ns = $realtime;
    checking_phases = 1'b1;
    @(posedge valid);
    valid_ns = $realtime;
    if ((valid_ns - start_ns) / PERIOD_NS < 64 * (WARMUP + 32) - 3)
      fail("no warm-up after a restart");

    $display("failures = %0d", failures);
    $finish;
  end

  // bound the run by cycles
  initial begin
    #(PERIOD_NS * 64.0 * 2000.0);
    $display("FAIL: testbench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
