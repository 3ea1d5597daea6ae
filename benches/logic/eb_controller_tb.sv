// controller self-checking testbench

`timescale 1ns / 1ps

module eb_controller_tb;

  localparam real PERIOD_NS = 488.28125;
  localparam int WARMUP = 4;
  localparam int SHOWN_FAILURES = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic span = 1'b0;
  logic short_mode = 1'b1;
  logic comp;
  logic hold1, az1, reset, init, share, purge, excite, transfer1, sample2, integrate2, strobe;
  logic dac_p, dac_n, span_q, code_span, code_short, valid;
  logic [15:0] code;

  integer failures = 0;

  // The controller is seen through its ports only, so the same bench runs on
  // the RTL and on a gate netlist.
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

  function automatic real now_us();
    return $realtime / 1000.0;
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f us: %s", now_us(), message);
    if (failures == SHOWN_FAILURES) $display("further failures are counted, not shown");
  endtask

  // Phases in half periods from the start of a cycle. A cycle that starts from
  // idle keeps the ties of idle closed from its first half period.
  function automatic logic expected_phase(input int phase, input int half, input logic first,
                                          input logic initial_cycle, input logic after_idle);
    case (phase)
      0: expected_phase = half < 11;
      1: expected_phase = (half >= 1 || after_idle) && half < 10;
      2: expected_phase = first && (half >= 2 || after_idle) && half < 8;
      3: expected_phase = (half >= 1 || after_idle) && half < 14;
      4: expected_phase = (half >= 1 || after_idle) && half < 9;
      5: expected_phase = half >= 12 && half < 14;
      6: expected_phase = half >= 16 && half < 48;
      7: expected_phase = half >= 50 && half < 82;
      8: expected_phase = half >= 84 && half < 116;
      9: expected_phase = half >= 118 && half < 120;
      default: expected_phase = initial_cycle && (half >= 2 || after_idle) && half < 8;
    endcase
  endfunction

  logic [10:0] phases;
  assign phases = {init, strobe, integrate2, sample2, transfer1, excite, purge, share, reset, az1, hold1};

  // idle and reset: hold1, az1, reset, share, purge, sample2 and init
  localparam logic [10:0] IDLE_PHASES = 11'b10010011111;

  // check exclusive phases at every change
  always @(phases or dac_p or dac_n) begin
    #1;
    if (dac_p && dac_n) fail("dac_p and dac_n both high");
    if (share && transfer1) fail("share overlaps transfer1");
    if (purge && !share) fail("purge outside share");
    if (init && !reset) fail("init outside reset");
    if (az1 && !hold1) fail("az1 outside hold1");
    if (excite && transfer1) fail("excite overlaps transfer1");
    if (excite && !share) fail("excite outside share");
    if (sample2 && integrate2) fail("sample2 overlaps integrate2");
  end

  // Reference schedule. It follows the documented cycle from the pins alone: a
  // cycle starts on the third rising edge after enable rises, four warm-up cycles
  // come first, pins are taken at the start of each conversion, and the code is
  // the sum of the running sums of the decisions of all cycles but the last.
  integer codes_checked = 0;
  integer reference_code;
  logic reference_span, reference_short;

  // compare every output a quarter period into one half period
  task automatic check_half(input int half, input logic first, input logic initial_cycle,
                            input logic after_idle, input logic span_expected, input logic dac_used,
                            input logic dac_value, input logic last, input string where);
    int phase;
    for (phase = 0; phase < 11; phase = phase + 1)
      if (phases[phase] !== expected_phase(phase, half, first, initial_cycle, after_idle))
        fail($sformatf("%s: phase %0d is %b in half period %0d", where, phase, phases[phase], half));
    if (span_q !== span_expected) fail($sformatf("%s: span_q is %b in half period %0d", where, span_q, half));
    if ({dac_p, dac_n} !== (dac_used ? {!dac_value, dac_value} : 2'b00))
      fail($sformatf("%s: dac_p, dac_n are %b%b in half period %0d", where, dac_p, dac_n, half));
    if (valid !== (last && half >= 126)) fail($sformatf("%s: valid is %b in half period %0d", where, valid, half));
  endtask

  // follow one cycle from its first rising edge to the next cycle's; returns the decision
  task automatic follow_cycle(input logic first, input logic initial_cycle, input logic after_idle,
                              input logic span_expected, input logic dac_before, input logic dac_value_before,
                              input logic dac_after, input logic last,
                              input string where, output logic decision);
    int period_index;
    logic dac_value;
    decision = 1'b0;
    for (period_index = 0; period_index < 64; period_index = period_index + 1) begin
      #(PERIOD_NS / 4.0);
      if (period_index == 60) decision = comp;
      dac_value = (period_index >= 61) ? decision : dac_value_before;
      check_half(2 * period_index, first, initial_cycle, after_idle, span_expected,
                 (period_index >= 61) ? dac_after : dac_before, dac_value, last, where);
      if (last && period_index == 63) begin
        if (code !== reference_code[15:0])
          fail($sformatf("code %0d, the decisions give %0d", code, reference_code));
        if (code_span !== reference_span) fail("code_span differs from the span taken at the start");
        if (code_short !== reference_short) fail("code_short differs from short_mode taken at the start");
        codes_checked = codes_checked + 1;
      end
      @(negedge clk);
      #(PERIOD_NS / 4.0);
      check_half(2 * period_index + 1, first, initial_cycle, after_idle, span_expected,
                 (period_index >= 61) ? dac_after : dac_before, dac_value, last, where);
      @(posedge clk);
    end
  endtask

  // follow conversions from an enable until the controller goes idle
  task automatic follow_reference();
    logic warm_span, decision, previous;
    integer index, cycles, sum1, sum2;
    @(posedge enable);
    repeat (3) @(posedge clk);
    warm_span = span;
    for (index = 0; index < WARMUP; index = index + 1)
      follow_cycle(1'b1, index < WARMUP - 1, index == 0, warm_span, 1'b0, 1'b0, 1'b0, 1'b0, "warm-up", decision);
    forever begin
      reference_span  = span;
      reference_short = short_mode;
      cycles = short_mode ? 32 : 256;
      sum1 = 0;
      sum2 = 0;
      previous = 1'b0;
      for (index = 0; index < cycles; index = index + 1) begin
        reference_code = cycles / 2 + sum2;
        follow_cycle(index == 0, 1'b0, 1'b0, reference_span, index > 0, previous, index < cycles - 1,
                     index == cycles - 1,
                     $sformatf("cycle %0d of %0d", index, cycles), decision);
        if (index < cycles - 1) begin
          sum1 = sum1 + decision;
          sum2 = sum2 + sum1;
        end
        previous = decision;
      end
      if (!enable) break;
    end
    // idle after the falling edge that closes purge
    @(negedge clk);
    #(PERIOD_NS / 4.0);
    if (phases !== IDLE_PHASES || dac_p || dac_n || valid) fail("outputs not idle after the last conversion");
  endtask

  // restart the reference after every reset
  always begin
    wait (rst_n === 1'b1);
    fork
      begin : following
        forever follow_reference();
      end
      begin
        @(negedge rst_n);
        disable following;
      end
    join
  end

  // Every output must take its reset value while rst_n is low, with or without a clock.
  task automatic check_reset(input string when);
    if (phases !== IDLE_PHASES) fail($sformatf("phases %b %s", phases, when));
    if ({dac_p, dac_n, span_q, code_span, code_short, valid} !== 6'd0)
      fail($sformatf("dac_p, dac_n, span_q, code_span, code_short, valid are %b%b%b%b%b%b %s", dac_p, dac_n,
                     span_q, code_span, code_short, valid, when));
    if (code !== 16'd0) fail($sformatf("code is %h %s", code, when));
  endtask

  // ideal code of a steady input
  function automatic real ideal_code(input real ratio, input logic span_bit, input integer cycles);
    real full_scale, middle;
    full_scale = span_bit ? 62.5 : 15.625;
    middle = cycles * (cycles + 1) / 4.0;
    ideal_code = middle * (1.0 + ratio / full_scale);
  endfunction

  // In a gate netlist the code settles a few events after valid rises, so read it 1 ns later.
  task automatic wait_code();
    @(posedge valid);
    #1;
  endtask

  // Set the input and pins, let the running conversion finish, and return the
  // next code, which is the first one taken with these pins.
  task automatic convert(input real ratio, input logic span_bit, input logic short_bit, output integer result);
    repeat (4) @(negedge clk);
    model.ratio_mvv = ratio;
    span = span_bit;
    short_mode = short_bit;
    wait_code();
    wait_code();
    result = code;
    @(negedge clk);
  endtask

  task automatic expect_near(input real ratio, input logic span_bit, input logic short_bit);
    integer result, cycles;
    cycles = short_bit ? 32 : 256;
    convert(ratio, span_bit, short_bit, result);
    if ($abs(result - ideal_code(ratio, span_bit, cycles)) > 2.0)
      fail($sformatf("%0.1f mV/V, span bit %b, %0d cycles gives code %0d, ideal %0.1f", ratio, span_bit, cycles,
                     result, ideal_code(ratio, span_bit, cycles)));
  endtask

  task automatic expect_exact(input real ratio, input logic span_bit, input integer expected);
    integer result;
    convert(ratio, span_bit, 1'b0, result);
    if (result !== expected) fail($sformatf("%0.1f mV/V over 256 cycles gives code %0d, not %0d", ratio, result,
                                            expected));
  endtask

  real ratio_points[3] = '{5.0, 0.0, -7.0};
  integer index, start_codes;

  initial begin
    rst_n = 1'b0;
    model.ratio_mvv = 5.0;

    // hold reset with and without a clock
    $display("controller testbench: reset at %0.3f us", now_us());
    #1;
    check_reset("in reset before a clock");
    repeat (3) @(negedge clk);
    check_reset("in reset with the clock running");
    rst_n = 1'b1;
    repeat (6) @(negedge clk);
    check_reset("idle after reset");

    // first code: four warm-up cycles, then 32 cycles
    $display("controller testbench: warm-up and first code at %0.3f us", now_us());
    enable = 1'b1;
    wait_code();

    // 32-cycle conversions in both spans
    $display("controller testbench: 32-cycle conversions at %0.3f us", now_us());
    foreach (ratio_points[index]) begin
      expect_near(ratio_points[index], 1'b0, 1'b1);
      expect_near(4.0 * ratio_points[index], 1'b1, 1'b1);
    end

    // overloads of both signs decide the same way in every cycle
    $display("controller testbench: 256-cycle overloads at %0.3f us", now_us());
    expect_exact(2.0 * 15.625, 1'b0, 32768);
    expect_exact(-2.0 * 15.625, 1'b0, 128);

    // pins changed in the middle of a conversion act on the next one
    $display("controller testbench: pins changed mid-conversion at %0.3f us", now_us());
    expect_near(5.0, 1'b0, 1'b1);
    repeat (64 * 16 + 5) @(posedge clk);
    #(PERIOD_NS / 8.0);
    span = 1'b1;
    short_mode = 1'b0;
    $display("controller testbench: span and short_mode toggled at %0.3f us", now_us());
    wait_code();
    if (code_span !== 1'b0 || code_short !== 1'b1) fail("mid-conversion pins acted on the running conversion");
    wait_code();
    if (code_span !== 1'b1 || code_short !== 1'b0) fail("mid-conversion pins missed the next conversion");
    if ($abs(code - ideal_code(5.0, 1'b1, 256)) > 2.0) fail($sformatf("256-cycle wide code %0d", code));

    // disable, then enable with a span and length change inside the warm-up
    $display("controller testbench: restart with pins changed in warm-up at %0.3f us", now_us());
    repeat (4) @(negedge clk);
    span = 1'b0;
    short_mode = 1'b1;
    enable = 1'b0;
    wait_code();
    repeat (70) @(negedge clk);
    if (phases !== IDLE_PHASES) fail("phases not idle while disabled");
    enable = 1'b1;
    repeat (64 * 2 + 20) @(negedge clk);
    span = 1'b1;
    short_mode = 1'b0;
    $display("controller testbench: span and short_mode toggled at %0.3f us", now_us());
    wait_code();
    if (code_span !== 1'b1 || code_short !== 1'b0) fail("pins changed in warm-up missed the first conversion");
    if ($abs(code - ideal_code(5.0, 1'b1, 256)) > 2.0) fail($sformatf("code %0d after warm-up change", code));

    // reset in the middle of a conversion, then convert again
    $display("controller testbench: reset mid-conversion at %0.3f us", now_us());
    repeat (4) @(negedge clk);
    span = 1'b0;
    short_mode = 1'b1;
    repeat (64 * 10 + 17) @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
    #1;
    check_reset("after reset mid-conversion");
    repeat (5) @(negedge clk);
    check_reset("held in reset");
    rst_n = 1'b1;
    repeat (6) @(negedge clk);
    enable = 1'b1;
    start_codes = codes_checked;
    wait_code();
    if ($abs(code - ideal_code(5.0, 1'b0, 32)) > 2.0) fail($sformatf("code %0d after reset", code));
    @(posedge clk);
    #1;
    if (codes_checked != start_codes + 1) fail("reference missed the first code after reset");

    $display("controller testbench: %0d codes checked against the reference by %0.3f us", codes_checked, now_us());
    $display("failures = %0d", failures);
    $finish;
  end

  // bound the run by cycles
  initial begin
    #(PERIOD_NS * 64.0 * 3000.0);
    $display("FAIL: testbench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
