// -----------------------------------------------------------------------------
// cdac.sv  Capacitor DAC, differential top-plate voltage
// -----------------------------------------------------------------------------

// Bottom plates sampled at vs, then switched to the references by D on the P
// side and by its complement on the N side, whose dummy stays at VREFN:
//   vcomp = v(topn) - v(topp) = g (vs - span (sum wp d / Wp - sum' wn (1 - d) / Wn))
// In the mid pattern the MSB of each side is at VREFP and the rest at VREFN.
module cdac (
  input  logic [11:0] d,
  input  real         vs,
  output real         vcomp,
  output real         vmid
);

  import dufcal_model_pkg::*;

  real weight_p [12];
  real weight_n [12];
  real total_p;
  real total_n;
  real gain;
  real level_p;
  real level_n;

  initial begin
    total_p = 0.0;
    total_n = 0.0;
    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      weight_p[bit_index] = setting($sformatf("weight_p%0d", bit_index));
      weight_n[bit_index] = setting($sformatf("weight_n%0d", bit_index));
      total_p += weight_p[bit_index];
      total_n += weight_n[bit_index];
    end
    gain = setting("top_gain");
    vmid = SPAN_V * (weight_p[11] / total_p - weight_n[11] / total_n);
  end

  always_comb begin
    level_p = 0.0;
    level_n = 0.0;
    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      if (d[bit_index]) level_p += weight_p[bit_index];
      if (!d[bit_index] && bit_index != 0) level_n += weight_n[bit_index];
    end
    vcomp = gain * (vs - SPAN_V * (level_p / total_p - level_n / total_n));
  end

endmodule
