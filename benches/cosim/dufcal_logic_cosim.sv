// -----------------------------------------------------------------------------
// dufcal_logic_cosim.sv  Logic wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// d_cosim takes one input and one output vector, the first node of each list
// being the most significant bit
`timescale 1ns / 1ps

module dufcal_logic_cosim (
  input  logic [4:0]  pins_in,
  output logic [42:0] pins_out
);

  dufcal_logic logic_core (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .cal_start (pins_in[2]),
    .comp_p    (pins_in[1]),
    .comp_n    (pins_in[0]),
    .code      (pins_out[42:33]),
    .valid     (pins_out[32]),
    .cal_done  (pins_out[31]),
    .cal_fail  (pins_out[30]),
    .sample    (pins_out[29]),
    .cal_sel   (pins_out[28]),
    .zero      (pins_out[27]),
    .drv_en    (pins_out[26]),
    .d         (pins_out[25:14]),
    .comp_clk  (pins_out[13]),
    .att       (pins_out[12:1]),
    .gng_en    (pins_out[0])
  );

endmodule
