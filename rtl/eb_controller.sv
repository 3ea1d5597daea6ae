// easbridge conversion controller

`timescale 1ns / 1ps

module eb_controller #(
    parameter int WARMUP_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        span,
    input  logic        short_mode,
    input  logic        comp,
    output logic        hold1,
    output logic        az1,
    output logic        reset,
    output logic        init,
    output logic        share,
    output logic        purge,
    output logic        excite,
    output logic        transfer1,
    output logic        sample2,
    output logic        integrate2,
    output logic        strobe,
    output logic        dac_p,
    output logic        dac_n,
    output logic        span_q,
    output logic [15:0] code,
    output logic        code_span,
    output logic        code_short,
    output logic        valid
);

  typedef enum logic [1:0] {
    IDLE,
    WARMUP,
    CONVERT
  } state_t;

  state_t      state;
  logic [5:0]  period;
  logic [7:0]  cycle;
  logic [2:0]  warmup_count;
  logic        short_q;
  logic [7:0]  acc1;
  logic [14:0] acc2;

  // release reset on a clock edge
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Synchronise the pins of the microcontroller. They count only in idle and on the
  // edge that ends a cycle, so both stages run in idle and in periods 61 and 62,
  // which hands the last edge the pins of period 61 as a free-running pair would.
  logic [1:0] enable_sync, span_sync, short_sync;
  logic       enable_q, span_pin, short_pin;
  logic       pin_clk, pin_enable;

  assign pin_enable = (state == IDLE) || (period == 6'd61) || (period == 6'd62);

  eb_clock_gate pin_gate (
      .clk      (clk),
      .enable   (pin_enable),
      .gated_clk(pin_clk)
  );

  always_ff @(posedge pin_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      enable_sync <= 2'b00;
      span_sync   <= 2'b00;
      short_sync  <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      span_sync   <= {span_sync[0], span};
      short_sync  <= {short_sync[0], short_mode};
    end
  end

  assign enable_q  = enable_sync[1];
  assign span_pin  = span_sync[1];
  assign short_pin = short_sync[1];

  // period and cycle bookkeeping
  logic last_period, last_cycle, first_cycle, running;
  logic [7:0] cycles_minus_one;

  assign running          = (state != IDLE);
  assign last_period      = (period == 6'd63);
  assign cycles_minus_one = short_q ? 8'd31 : 8'd255;
  assign last_cycle       = (state == CONVERT) && (cycle == cycles_minus_one);
  assign first_cycle      = (state == WARMUP) || (cycle == 8'd0);

  // Registers that change once a cycle or less run on gated clocks; the period
  // counter, the pin synchronisers and the phases keep the free-running clock.
  logic sequence_clk, decimator_clk, code_clk;
  logic sequence_enable, decimator_enable, code_enable;

  assign sequence_enable  = last_period || ((state == IDLE) && enable_q);
  assign decimator_enable = (period == 6'd59) || (period == 6'd60) || last_period;
  assign code_enable      = valid || (last_cycle && (period == 6'd62));

  eb_clock_gate sequence_gate (
      .clk      (clk),
      .enable   (sequence_enable),
      .gated_clk(sequence_clk)
  );

  eb_clock_gate decimator_gate (
      .clk      (clk),
      .enable   (decimator_enable),
      .gated_clk(decimator_clk)
  );

  eb_clock_gate code_gate (
      .clk      (clk),
      .enable   (code_enable),
      .gated_clk(code_clk)
  );

  // Count periods. Only the two low bits see every edge; the upper four take the
  // carry on a gated clock. Idle is entered only where the count wraps to 0.
  logic       period_clk;
  logic [1:0] period_low;
  logic [3:0] period_high;

  assign period = {period_high, period_low};

  eb_clock_gate period_gate (
      .clk      (clk),
      .enable   (period_low == 2'd3),
      .gated_clk(period_clk)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) period_low <= 2'd0;
    else if (state != IDLE) period_low <= period_low + 2'd1;
  end

  always_ff @(posedge period_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) period_high <= 4'd0;
    else if (state != IDLE) period_high <= period_high + 4'd1;
  end

  // sequence states, cycles and the pins of each conversion
  always_ff @(posedge sequence_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= IDLE;
      cycle        <= 8'd0;
      warmup_count <= 3'd0;
      span_q       <= 1'b0;
      short_q      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cycle <= 8'd0;
          if (enable_q) begin
            state        <= (WARMUP_CYCLES > 0) ? WARMUP : CONVERT;
            warmup_count <= 3'd0;
            span_q       <= span_pin;
            short_q      <= short_pin;
          end
        end
        WARMUP: begin
          if (last_period) begin
            warmup_count <= warmup_count + 3'd1;
            if (warmup_count == 3'(WARMUP_CYCLES - 1)) begin
              state   <= CONVERT;
              cycle   <= 8'd0;
              span_q  <= span_pin;
              short_q <= short_pin;
            end
          end
        end
        default: begin
          if (last_period) begin
            if (last_cycle) begin
              cycle <= 8'd0;
              if (enable_q) begin
                span_q  <= span_pin;
                short_q <= short_pin;
              end else begin
                state <= IDLE;
              end
            end else begin
              cycle <= cycle + 8'd1;
            end
          end
        end
      endcase
    end
  end

  // decode the period that starts at the next rising edge
  logic [5:0] next_period;
  logic       next_running, next_first;

  always_comb begin
    next_running = running;
    next_first   = first_cycle;
    next_period  = period + 6'd1;
    if (state == IDLE) begin
      next_running = enable_q;
      next_first   = 1'b1;
      next_period  = 6'd0;
    end else if (last_period) begin
      if (state == WARMUP) next_first = 1'b1;
      else if (last_cycle) begin
        next_running = enable_q;
        next_first   = 1'b1;
      end else next_first = 1'b0;
    end
  end

  // Register whole-period phases. Their clock runs only on the edges where one of
  // them changes, about a dozen edges a cycle.
  logic       hold1_rise, az1_window, share_rise;
  logic       init_cycle;
  logic [9:0] phase_next, phase_q;

  // Tie the integrator outputs to VCM in every warm-up cycle but the last, so
  // that the last one autozeroes with the common-mode loops free.
  assign init_cycle = (state == WARMUP) && (warmup_count != 3'(WARMUP_CYCLES - 1));
  logic       phase_clk, phase_enable;

  // Hold every large node on VCM while idle and in reset: hold1, autozero, reset,
  // init, share and sample2, with purge on the falling edge. Left floating, the
  // sampling top plates drifted to their bottom plates' 0 V, and the first purge
  // took 3.3 pC from VCM's 10 pF in one edge.
  localparam logic [9:0] IDLE_PHASES = 10'b1111100100;

  // Keep reset and init closed through period 0 of a cycle that starts from idle.
  logic from_idle;

  assign from_idle = (state == IDLE);

  assign phase_next = !next_running ? IDLE_PHASES : {
    next_period < 6'd5,
    next_period < 6'd5,
    next_period < 6'd7,
    next_first && ((next_period >= 6'd1) || from_idle) && (next_period < 6'd4),
    (init_cycle || (from_idle && (WARMUP_CYCLES > 1))) && ((next_period >= 6'd1) || from_idle) && (next_period < 6'd4),
    next_period == 6'd6,
    (next_period >= 6'd8) && (next_period < 6'd24),
    (next_period >= 6'd25) && (next_period < 6'd41),
    (next_period >= 6'd42) && (next_period < 6'd58),
    next_period == 6'd59
  };
  assign phase_enable = (phase_next != phase_q);

  eb_clock_gate phase_gate (
      .clk      (clk),
      .enable   (phase_enable),
      .gated_clk(phase_clk)
  );

  always_ff @(posedge phase_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) phase_q <= IDLE_PHASES;
    else phase_q <= phase_next;
  end

  assign {hold1_rise, az1_window, share_rise, reset, init, excite, transfer1, sample2, integrate2, strobe} =
      phase_q;

  // register half-period phases on the falling edge, closed while idle
  logic hold1_fall, share_fall;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      hold1_fall <= 1'b1;
      share_fall <= 1'b1;
      purge      <= 1'b1;
    end else begin
      hold1_fall <= !running || (period < 6'd5);
      share_fall <= !running || (period < 6'd7);
      purge      <= !running || (period < 6'd4);
    end
  end

  // Both terms overlap by half a period at each end, so neither output can glitch.
  assign hold1 = hold1_rise | hold1_fall;
  assign az1   = az1_window & hold1_fall;

  // Open the share switch on the edge that ends the excitation, so the input
  // capacitors sample for the whole pulse; eb_excite turns the bridge off a few
  // nanoseconds after that edge.
  assign share = share_rise & share_fall;

  // Register the comparator once, at the end of the strobe period, and let the
  // decimator and both reference registers take that copy a period later.
  logic       comp_q;
  logic [7:0] acc1_next;
  logic       decide;

  assign acc1_next = acc1 + {7'd0, comp_q};
  assign decide    = (state == CONVERT) && (period == 6'd60);

  // decimate with two cascaded integrators
  always_ff @(posedge decimator_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      comp_q <= 1'b0;
      acc1   <= 8'd0;
      acc2   <= 15'd0;
      dac_p  <= 1'b0;
      dac_n  <= 1'b0;
    end else begin
      if (period == 6'd59) comp_q <= comp;
      if (state != CONVERT) begin
        acc1  <= 8'd0;
        acc2  <= 15'd0;
        dac_p <= 1'b0;
        dac_n <= 1'b0;
      end else if (decide) begin
        if (last_cycle) begin
          dac_p <= 1'b0;
          dac_n <= 1'b0;
        end else begin
          acc1  <= acc1_next;
          acc2  <= acc2 + 15'(acc1_next);
          dac_p <= !comp_q;
          dac_n <= comp_q;
        end
      end else if (last_period && last_cycle) begin
        acc1 <= 8'd0;
        acc2 <= 15'd0;
      end
    end
  end

  // publish the code with the span and length it was taken in
  always_ff @(posedge code_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code       <= 16'd0;
      code_span  <= 1'b0;
      code_short <= 1'b0;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (last_cycle && (period == 6'd62)) begin
        code       <= (short_q ? 16'd16 : 16'd128) + {1'b0, acc2};
        code_span  <= span_q;
        code_short <= short_q;
        valid      <= 1'b1;
      end
    end
  end

endmodule
