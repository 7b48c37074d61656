// -----------------------------------------------------------------------------
// comparator.sv  StrongARM comparator and SR latch
// -----------------------------------------------------------------------------

// Each evaluation decides on vcomp less the offset plus a noise draw. The
// latch regenerates from that input in
//   t = t1 + tau ln(1 mV / |v|)
// and an evaluation that has not resolved within the low half of the clock
// leaves the SR latch holding its previous decision.
module comparator (
  input  logic comp_clk,
  input  real  vcomp,
  output logic comp_p,
  output logic comp_n
);

  import dufcal_model_pkg::*;

  localparam real WINDOW_S = CLOCK_S / 2;

  real         offset;
  real         noise;
  real         tau;
  real         delay;
  real         decided;
  real         draw;
  noise_source #(.BLOCK(3)) source ();

  initial begin
    offset = setting("comparator_offset_v");
    noise  = setting("comparator_noise_v");
    tau    = setting("comparator_tau_s");
    delay  = setting("comparator_delay_s");
    comp_p = 1'b0;
    comp_n = 1'b1;
  end

  always @(posedge comp_clk) begin
    draw    = source.gaussian();
    decided = vcomp - offset + noise * draw;
    if (decided != 0.0 && delay + tau * $ln(1e-3 / (decided > 0.0 ? decided : -decided)) < WINDOW_S) begin
      comp_p = decided > 0.0;
      comp_n = decided <= 0.0;
    end
  end

endmodule
