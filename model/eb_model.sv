// easbridge modulator real-number model

`timescale 1ns / 1ps

module eb_model (
    input  logic reset,
    input  logic transfer1,
    input  logic integrate2,
    input  logic strobe,
    input  logic dac_p,
    input  logic dac_n,
    input  logic span_q,
    output logic comp
);

  // capacitor ratios
  localparam real A1 = 1.0 / 32.0;
  localparam real FULL_SCALE_NARROW = 1000.0 / 64.0;
  localparam real FULL_SCALE_WIDE = 1000.0 / 16.0;
  localparam real CS_OVER_CF_NARROW = 65.0 / 32.0;
  localparam real CS_OVER_CF_WIDE = 17.0 / 32.0;
  localparam int GAIN_POINTS = 9;
  localparam int MOST_TABLE_POINTS = 9;
  localparam int NARROW = 0;
  localparam int WIDE = 1;

  // parameters from block runs
  real ratio_mvv;
  real vex;
  real leak1, leak2;
  real a2;
  integer table_points[2];
  real table_ratio[2][MOST_TABLE_POINTS];
  real table_input[2][MOST_TABLE_POINTS];
  real reference_gain[2];
  real ota_vout[GAIN_POINTS];
  real ota1_gain[GAIN_POINTS];
  real ota2_gain[GAIN_POINTS];

  // noise added at every transfer, input-referred
  real noise_input_v;
  integer noise_seed;

  real y1, y2, peak_y1, peak_y2;
  integer index;

  // stop on a parameter that the run did not give
  function automatic real required(input string name);
    real found;
    if (!$value$plusargs({name, "=%f"}, found)) $fatal(1, "eb_model: missing plusarg +%s", name);
    return found;
  endfunction

  function automatic string span_name(input integer span);
    return span == WIDE ? "wide" : "narrow";
  endfunction

  // read one span's front-end table, if the run gives it
  task automatic read_table(input integer span);
    string name;
    integer count;
    name = span_name(span);
    table_points[span] = 0;
    if (!$value$plusargs({"frontend_", name, "_points=%d"}, count)) return;
    if (count < 5 || count > MOST_TABLE_POINTS)
      $fatal(1, "eb_model: the %0s front-end table needs 5 to %0d points, got %0d", name, MOST_TABLE_POINTS, count);
    for (integer point = 0; point < count; point = point + 1) begin
      table_ratio[span][point] = required($sformatf("frontend_%0s_ratio%0d", name, point));
      table_input[span][point] = required($sformatf("frontend_%0s_input%0d", name, point));
      if (point > 0 && table_ratio[span][point] <= table_ratio[span][point-1])
        $fatal(1, "eb_model: the %0s front-end table must rise in ratio", name);
    end
    reference_gain[span] = required({"reference_", name});
    table_points[span] = count;
  endtask

  // read parameters; each span's table only where that span is used
  initial begin
    ratio_mvv     = required("ratio_mvv");
    vex           = required("vex");
    leak1         = required("leak1");
    leak2         = required("leak2");
    a2            = required("a2");
    noise_input_v = required("noise_input_v");
    noise_seed    = $rtoi(required("noise_seed"));
    read_table(NARROW);
    read_table(WIDE);
    for (index = 0; index < GAIN_POINTS; index = index + 1) begin
      ota_vout[index]  = -0.2 + 0.05 * index;
      ota1_gain[index] = required($sformatf("ota1_gain%0d", index));
      ota2_gain[index] = required($sformatf("ota2_gain%0d", index));
    end
    y1      = 0.0;
    y2      = 0.0;
    peak_y1 = 0.0;
    peak_y2 = 0.0;
    comp    = 1'b0;
  end

  // Interpolate the input term with the polynomial through every table point.
  // The front end bends smoothly with the sampled voltage, and straight segments
  // between the points would put slope steps of their own into a linearity sweep.
  function automatic real input_term(input integer span, input real ratio);
    real sum, weight;
    integer count;
    count = table_points[span];
    if (count == 0) $fatal(1, "eb_model: missing plusargs +frontend_%0s_points and its table", span_name(span));
    if (ratio < table_ratio[span][0] || ratio > table_ratio[span][count-1])
      $fatal(1, "eb_model: %0f mV/V lies outside the %0s front-end table", ratio, span_name(span));
    sum = 0.0;
    for (integer point = 0; point < count; point = point + 1) begin
      weight = 1.0;
      for (integer other = 0; other < count; other = other + 1)
        if (other != point)
          weight = weight * (ratio - table_ratio[span][other]) / (table_ratio[span][point] - table_ratio[span][other]);
      sum = sum + weight * table_input[span][point];
    end
    return sum;
  endfunction

  // interpolate an OTA's gain against differential output
  function automatic real open_loop_gain(input real vout, input logic second);
    integer k;
    real fraction, low, high;
    begin
      if (vout <= ota_vout[0]) return second ? ota2_gain[0] : ota1_gain[0];
      if (vout >= ota_vout[GAIN_POINTS-1]) return second ? ota2_gain[GAIN_POINTS-1] : ota1_gain[GAIN_POINTS-1];
      k = 0;
      while (vout > ota_vout[k+1]) k = k + 1;
      fraction = (vout - ota_vout[k]) / (ota_vout[k+1] - ota_vout[k]);
      low      = second ? ota2_gain[k] : ota1_gain[k];
      high     = second ? ota2_gain[k+1] : ota1_gain[k+1];
      return low + fraction * (high - low);
    end
  endfunction

  // The measured terms already hold the loss at zero swing, so only the change with swing is applied.
  function automatic real swing_loss(input real vout, input real load_ratio, input logic second);
    swing_loss = (1.0 + load_ratio) * (1.0 / open_loop_gain(vout, second) - 1.0 / open_loop_gain(0.0, second));
  endfunction

  // clear both integrators
  always @(posedge reset) begin
    y1 = 0.0;
    y2 = 0.0;
  end

  // Count a transfer only after its rising edge, since the reset value of
  // transfer1 also makes a falling edge at time 0.
  logic transferring = 1'b0;
  always @(posedge transfer1) transferring = 1'b1;

  // transfer the sampled charge and its noise into integrator 1
  always @(negedge transfer1) if (transferring) begin
    integer span;
    real full_scale, load_ratio, feedback, step, noise;
    transferring = 1'b0;
    span       = span_q ? WIDE : NARROW;
    full_scale = span_q ? FULL_SCALE_WIDE : FULL_SCALE_NARROW;
    load_ratio = span_q ? CS_OVER_CF_WIDE : CS_OVER_CF_NARROW;
    feedback   = (dac_n ? 1.0 : 0.0) - (dac_p ? 1.0 : 0.0);
    noise      = noise_input_v * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    step       = A1 * vex * (input_term(span, ratio_mvv) - reference_gain[span] * feedback)
        + A1 * 1000.0 / full_scale * noise;
    y1         = leak1 * y1 + step;
    y1         = y1 * (1.0 - swing_loss(y1, load_ratio, 1'b0));
    if (y1 > peak_y1) peak_y1 = y1;
    if (-y1 > peak_y1) peak_y1 = -y1;
  end

  // integrate y1 into integrator 2
  always @(negedge integrate2) begin
    y2 = leak2 * y2 + a2 * y1;
    y2 = y2 * (1.0 - swing_loss(y2, 2.0, 1'b1));
    if (y2 > peak_y2) peak_y2 = y2;
    if (-y2 > peak_y2) peak_y2 = -y2;
  end

  // quantize the sum of both integrators
  always @(posedge strobe) comp = (y1 + y2) > 0.0;

endmodule
