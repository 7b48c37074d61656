// -----------------------------------------------------------------------------
// dufcal_logic_cosim.sv  Logic wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// d_cosim maps its node lists onto the ports in order, the first node of each
// list being the most significant bit of the first port. Its Icarus interface
// carries 32 bits a port and stalls the simulation on a wider one, so the
// outputs are split into the macro pins and the control lines.
`timescale 1ns / 1ps

module dufcal_logic_cosim (
  input  wire [4:0]  pins_in,
  output wire [12:0] pins_out,
  output wire [30:0] lines_out
);

  dufcal_logic logic_core (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .cal_start (pins_in[2]),
    .comp_p    (pins_in[1]),
    .comp_n    (pins_in[0]),
    .code      (pins_out[12:3]),
    .valid     (pins_out[2]),
    .cal_done  (pins_out[1]),
    .cal_fail  (pins_out[0]),
    .sample    (lines_out[30]),
    .top_reset (lines_out[29]),
    .cal_sel   (lines_out[28]),
    .zero      (lines_out[27]),
    .drv_en    (lines_out[26]),
    .d         (lines_out[25:14]),
    .comp_clk  (lines_out[13]),
    .att       (lines_out[12:1]),
    .gng_en    (lines_out[0])
  );

endmodule
