// -----------------------------------------------------------------------------
// sampler.sv  Bottom-plate sampling of VIN, OUT or the mid pattern
// -----------------------------------------------------------------------------

// The bottom plates start each sampling at the mid pattern and track the
// selected source with a first-order time constant:
//   vs = v + (vmid - v) exp(-T / tau) + kT/C noise
// The calibration gates' resistance rises near mid-rail at a cold slow
// corner, so their tau follows the level of each side of OUT.
module sampler (
  input  logic sample,
  input  logic zero,
  input  logic cal_sel,
  input  real  vin,
  input  real  vout,
  input  real  vmid,
  output real  vs
);

  import dufcal_model_pkg::*;

  localparam real VCM_V = 0.6;

  real         input_tau;
  real         level [5];
  real         level_tau [5];
  real         noise;
  real         started;
  real         target;
  real         tau;
  real         draw;
  noise_source #(.BLOCK(2)) source ();

  // Piecewise linear in the OUT level, flat beyond the ends
  function automatic real calibration_tau(input real v);
    if (v <= level[0]) return level_tau[0];
    for (int k = 1; k < 5; k++)
      if (v <= level[k])
        return level_tau[k-1] + (level_tau[k] - level_tau[k-1]) * (v - level[k-1]) / (level[k] - level[k-1]);
    return level_tau[4];
  endfunction

  initial begin
    input_tau = setting("sampler_tau_s");
    for (int k = 0; k < 5; k++) begin
      level[k]     = setting($sformatf("cal_level%0d", k));
      level_tau[k] = setting($sformatf("cal_tau%0d", k));
    end
    noise = $sqrt(BOLTZMANN * setting("temperature_k")
                  * (1.0 / setting("dac_p_farad") + 1.0 / setting("dac_n_farad")));
    vs    = 0.0;
  end

  always @(posedge sample) started = $realtime;

  always @(negedge sample) begin
    if (zero) begin
      target = vmid;
      tau    = 0.0;
    end else if (cal_sel) begin
      target = vout;
      tau    = calibration_tau(VCM_V + vout / 2) > calibration_tau(VCM_V - vout / 2)
             ? calibration_tau(VCM_V + vout / 2) : calibration_tau(VCM_V - vout / 2);
    end else begin
      target = vin;
      tau    = input_tau;
    end
    draw = source.gaussian();
    vs   = target + noise * draw;
    if (tau > 0.0) vs += (vmid - target) * $exp(-($realtime - started) * 1e-9 / tau);
  end

endmodule
