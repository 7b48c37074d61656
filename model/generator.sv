// -----------------------------------------------------------------------------
// generator.sv  Noise generator, differential output at the attenuator
// -----------------------------------------------------------------------------

// White noise a clock through one zero at DC and two poles, scaled so that
// the output has the generator's total sigma:
//   |H(f)|^2 = (f/fz)^2 / (1 + (f/fz)^2) / (1 + (f/fp1)^2) / (1 + (f/fp2)^2)
module generator (
  input  logic clk,
  input  logic gng_en,
  output real  vout
);

  import dufcal_model_pkg::*;

  real         sigma;
  real         highpass;
  real         lowpass1;
  real         lowpass2;
  real         drive;
  real         white;
  real         last_white;
  real         high;
  real         low1;
  real         low2;
  noise_source #(.BLOCK(1)) source ();

  // Impulse response of the discrete chain, for the scale
  function automatic real chain_gain();
    real h, l1, l2, sum, input_now, input_last;
    h = 0.0; l1 = 0.0; l2 = 0.0; sum = 0.0; input_last = 0.0;
    for (int n = 0; n < 400000; n++) begin
      input_now  = n == 0 ? 1.0 : 0.0;
      h          = highpass * (h + input_now - input_last);
      input_last = input_now;
      l1         = l1 + (1.0 - lowpass1) * (h - l1);
      l2         = l2 + (1.0 - lowpass2) * (l1 - l2);
      sum        = sum + l2 * l2;
    end
    return $sqrt(sum);
  endfunction

  initial begin
    sigma    = setting("gng_sigma_v");
    highpass = $exp(-2.0 * PI * setting("gng_zero_hz") * CLOCK_S);
    lowpass1 = $exp(-2.0 * PI * setting("gng_pole1_hz") * CLOCK_S);
    lowpass2 = $exp(-2.0 * PI * setting("gng_pole2_hz") * CLOCK_S);
    drive    = sigma / chain_gain();
    last_white = 0.0;
    high = 0.0; low1 = 0.0; low2 = 0.0;
    vout = 0.0;
  end

  // Powered down, every node returns to its bias. The chain steps on the
  // falling edge, so that OUT reads a settled value on the rising one.
  always @(negedge clk)
    if (!gng_en) begin
      last_white = 0.0;
      high = 0.0; low1 = 0.0; low2 = 0.0;
      vout = 0.0;
    end else begin
      white      = source.gaussian();
      white      = drive * white;
      high       = highpass * (high + white - last_white);
      last_white = white;
      low1       = low1 + (1.0 - lowpass1) * (high - low1);
      low2       = low2 + (1.0 - lowpass2) * (low1 - low2);
      vout       = low2;
    end

endmodule
