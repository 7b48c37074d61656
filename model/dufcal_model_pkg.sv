// -----------------------------------------------------------------------------
// dufcal_model_pkg.sv  Constants, parameters and noise of the model
// -----------------------------------------------------------------------------

package dufcal_model_pkg;

  localparam real SPAN_V    = 0.825;
  localparam real LSB_V     = SPAN_V / 528.0;
  localparam real CLOCK_S   = 62.5e-9;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.14159265358979;

  // Block parameters come from the corner benches as plusargs, name=value in
  // SI units, and a missing one stops the run
  function automatic real setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: no value for +%s", name);
    return value;
  endfunction

  function automatic real setting_or(input string name, input real otherwise);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) return otherwise;
    return value;
  endfunction

endpackage
