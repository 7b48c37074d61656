// -----------------------------------------------------------------------------
// attenuator.sv  Attenuator and OUT node, differential charge model
// -----------------------------------------------------------------------------

// OUT follows the generator by a = Sc / (S + Cl), Sc the coupling of the
// selected capacitors, S the load that they and their gates add to OUT and
// Cl the DAC or its dummy with the wiring, and decays on the bias:
//   d += a dv, d *= exp(-dt / (R (S + Cl)))
// Capacitance joins or leaves OUT at these events:
//   DAC in       d = ((S + Cl - C0) d + C0 vmid) / (S + Cl)
//   dummy back   d = d (S + Cl - C0) / (S + Cl)
//   ATT changed  d = d (S_kept + Cl) / (S_new + Cl)
// The top-plate reset of cycle 15 leaves the DAC holding the mid pattern
// alone, whatever it sampled before. Events are applied at the rising clock
// edge after SAMPLE moves.
module attenuator (
  input  logic        clk,
  input  logic [11:0] att,
  input  logic        sample,
  input  logic        cal_sel,
  input  real         vgen,
  input  real         vmid,
  output real         vout
);

  import dufcal_model_pkg::*;

  real         capacitor [12];
  real         coupling [12];
  real         load;
  real         dummy;
  real         bias;
  real         selected;
  real         coupled;
  real         total;
  real         decay;
  real         last_gen;
  logic [11:0] att_seen;
  logic        sample_seen;
  logic        dac_on;

  // Sum over the selected bits, of the load or of the coupling
  function automatic real selected_sum(input real per_bit [12], input logic [11:0] code);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (code[bit_index]) sum += per_bit[bit_index];
    return sum;
  endfunction

  initial begin
    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      capacitor[bit_index] = setting($sformatf("att_farad%0d", bit_index));
      coupling[bit_index]  = setting($sformatf("att_coupling_farad%0d", bit_index));
    end
    load        = setting("att_load_farad");
    dummy       = setting("att_dummy_farad");
    bias        = setting("out_bias_ohm");
    vout        = 0.0;
    last_gen    = 0.0;
    att_seen    = 12'd0;
    sample_seen = 1'b0;
    dac_on      = 1'b0;
    selected    = 0.0;
    coupled     = 0.0;
    total       = load;
    decay       = $exp(-CLOCK_S / (bias * total));
  end

  always @(posedge clk) begin
    // Capacitance that joins from VCM shares the charge of OUT
    if (att != att_seen) begin
      vout     = vout * (selected_sum(capacitor, att & att_seen) + load) / (selected_sum(capacitor, att) + load);
      att_seen = att;
      selected = selected_sum(capacitor, att);
      coupled  = selected_sum(coupling, att);
      total    = selected + load;
      decay    = $exp(-CLOCK_S / (bias * total));
    end

    if (sample && !sample_seen && cal_sel) begin
      vout   = ((total - dummy) * vout + dummy * vmid) / total;
      dac_on = 1'b1;
    end
    if (!sample && sample_seen && dac_on) begin
      vout   = vout * (total - dummy) / total;
      dac_on = 1'b0;
    end
    sample_seen = sample;

    vout     = vout * decay + coupled / total * (vgen - last_gen);
    last_gen = vgen;
  end

endmodule
