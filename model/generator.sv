// -----------------------------------------------------------------------------
// generator.sv  Noise generator, differential output at the attenuator
// -----------------------------------------------------------------------------

// White noise a clock through two first-order high-passes, one for each
// AC-coupled stage, and three low-passes, scaled so that the output has the
// generator's total sigma:
//   |H(f)|^2 = prod (f/fz)^2 / (1 + (f/fz)^2) * prod 1 / (1 + (f/fp)^2)
module generator (
  input  logic clk,
  input  logic gng_en,
  output real  vout
);

  import dufcal_model_pkg::*;

  real         sigma;
  real         highpass [2];
  real         lowpass [3];
  real         drive;
  real         white;
  real         node [6];
  noise_source #(.BLOCK(1)) source ();

  // One step of the chain from its input; node 0 holds the last input
  function automatic real step(input real value);
    real high1, high2;
    high1   = highpass[0] * (node[1] + value - node[0]);
    high2   = highpass[1] * (node[2] + high1 - node[1]);
    node[0] = value;
    node[1] = high1;
    node[2] = high2;
    node[3] = node[3] + (1.0 - lowpass[0]) * (high2 - node[3]);
    node[4] = node[4] + (1.0 - lowpass[1]) * (node[3] - node[4]);
    node[5] = node[5] + (1.0 - lowpass[2]) * (node[4] - node[5]);
    return node[5];
  endfunction

  function automatic void clear();
    for (int k = 0; k < 6; k++) node[k] = 0.0;
  endfunction

  // Impulse response of the discrete chain, for the scale
  function automatic real chain_gain();
    real sum = 0.0;
    real output_value;
    clear();
    for (int n = 0; n < 400000; n++) begin
      output_value = step(n == 0 ? 1.0 : 0.0);
      sum += output_value * output_value;
    end
    clear();
    return $sqrt(sum);
  endfunction

  initial begin
    sigma       = setting("gng_sigma_v");
    highpass[0] = $exp(-2.0 * PI * setting("gng_zero1_hz") * CLOCK_S);
    highpass[1] = $exp(-2.0 * PI * setting("gng_zero2_hz") * CLOCK_S);
    lowpass[0]  = $exp(-2.0 * PI * setting("gng_pole1_hz") * CLOCK_S);
    lowpass[1]  = $exp(-2.0 * PI * setting("gng_pole2_hz") * CLOCK_S);
    lowpass[2]  = $exp(-2.0 * PI * setting("gng_pole3_hz") * CLOCK_S);
    drive       = sigma / chain_gain();
    vout        = 0.0;
  end

  // Powered down, every node returns to its bias. The chain steps on the
  // falling edge, so that OUT reads a settled value on the rising one.
  always @(negedge clk)
    if (!gng_en) begin
      clear();
      vout = 0.0;
    end else begin
      white = source.gaussian();
      vout  = step(drive * white);
    end

endmodule
