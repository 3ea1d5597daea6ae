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

  // parameters from block runs
  real ratio_mvv;
  real vex;
  real gain_narrow, gain_wide;
  real offset_narrow_mvv, offset_wide_mvv;
  logic have_narrow, have_wide;
  real reference_gain;
  real leak1;
  real a2;
  real ota_vout[GAIN_POINTS];
  real ota_gain[GAIN_POINTS];

  real y1, y2, peak_y1, peak_y2;
  integer index;
  real value;

  // stop on a parameter that the run did not give
  function automatic real required(input string name);
    real found;
    if (!$value$plusargs({name, "=%f"}, found)) $fatal(1, "eb_model: missing plusarg +%s", name);
    return found;
  endfunction

  // read parameters; each span's gain and offset only where that span is used
  initial begin
    ratio_mvv      = required("ratio_mvv");
    vex            = required("vex");
    reference_gain = required("reference_gain");
    leak1          = required("leak1");
    a2             = required("a2");
    have_narrow    = $value$plusargs("gain_narrow=%f", gain_narrow)
        && $value$plusargs("offset_narrow_mvv=%f", offset_narrow_mvv);
    have_wide      = $value$plusargs("gain_wide=%f", gain_wide)
        && $value$plusargs("offset_wide_mvv=%f", offset_wide_mvv);
    for (index = 0; index < GAIN_POINTS; index = index + 1) begin
      ota_vout[index] = -0.2 + 0.05 * index;
      ota_gain[index] = required($sformatf("ota_gain%0d", index));
    end
    y1      = 0.0;
    y2      = 0.0;
    peak_y1 = 0.0;
    peak_y2 = 0.0;
    comp    = 1'b0;
  end

  // interpolate OTA gain against differential output
  function automatic real open_loop_gain(input real vout);
    integer k;
    real fraction;
    begin
      if (vout <= ota_vout[0]) open_loop_gain = ota_gain[0];
      else if (vout >= ota_vout[GAIN_POINTS-1]) open_loop_gain = ota_gain[GAIN_POINTS-1];
      else begin
        k = 0;
        while (vout > ota_vout[k+1]) k = k + 1;
        fraction = (vout - ota_vout[k]) / (ota_vout[k+1] - ota_vout[k]);
        open_loop_gain = ota_gain[k] + fraction * (ota_gain[k+1] - ota_gain[k]);
      end
    end
  endfunction

  // The measured gain already holds the loss at zero swing, so only the change with swing is applied.
  function automatic real swing_loss(input real vout, input real load_ratio);
    swing_loss = (1.0 + load_ratio) * (1.0 / open_loop_gain(vout) - 1.0 / open_loop_gain(0.0));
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

  // transfer the sampled charge into integrator 1
  always @(negedge transfer1) if (transferring) begin
    real full_scale, gain, offset_mvv, load_ratio, feedback, step;
    transferring = 1'b0;
    if (span_q ? !have_wide : !have_narrow)
      $fatal(1, "eb_model: missing plusargs +gain_%0s and +offset_%0s_mvv", span_q ? "wide" : "narrow",
             span_q ? "wide" : "narrow");
    full_scale = span_q ? FULL_SCALE_WIDE : FULL_SCALE_NARROW;
    gain       = span_q ? gain_wide : gain_narrow;
    offset_mvv = span_q ? offset_wide_mvv : offset_narrow_mvv;
    load_ratio = span_q ? CS_OVER_CF_WIDE : CS_OVER_CF_NARROW;
    feedback   = (dac_n ? 1.0 : 0.0) - (dac_p ? 1.0 : 0.0);
    step       = A1 * vex * (gain * (ratio_mvv + offset_mvv) / full_scale - reference_gain * feedback);
    y1         = leak1 * y1 + step;
    y1         = y1 * (1.0 - swing_loss(y1, load_ratio));
    if (y1 > peak_y1) peak_y1 = y1;
    if (-y1 > peak_y1) peak_y1 = -y1;
  end

  // integrate y1 into integrator 2
  always @(negedge integrate2) begin
    y2 = y2 + a2 * y1;
    y2 = y2 * (1.0 - swing_loss(y2, 2.0));
    if (y2 > peak_y2) peak_y2 = y2;
    if (-y2 > peak_y2) peak_y2 = -y2;
  end

  // quantize the sum of both integrators
  always @(posedge strobe) comp = (y1 + y2) > 0.0;

endmodule
