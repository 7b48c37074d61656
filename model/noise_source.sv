// -----------------------------------------------------------------------------
// noise_source.sv  Seeded Gaussian stream of one block
// -----------------------------------------------------------------------------

// xorshift64* and Box-Muller, both values of each pair used. The stream of
// block B starts from seed * 16 + B.
module noise_source #(
  parameter int BLOCK = 0
);

  logic [63:0] stream;
  real         spare;
  bit          has_spare;

  initial begin
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    stream    = 64'h9E3779B97F4A7C15 * 64'(seed * 16 + BLOCK + 1) ^ 64'hD1B54A32D192ED03;
    has_spare = 1'b0;
  end

  function automatic real uniform();
    logic [63:0] mixed;
    stream = stream ^ (stream >> 12);
    stream = stream ^ (stream << 25);
    stream = stream ^ (stream >> 27);
    mixed  = stream * 64'h2545F4914F6CDD1D;
    return (real'(mixed[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius    = $sqrt(-2.0 * $ln(uniform()));
    angle     = 2.0 * dufcal_model_pkg::PI * uniform();
    spare     = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

endmodule
