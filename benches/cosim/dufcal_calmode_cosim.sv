// -----------------------------------------------------------------------------
// dufcal_calmode_cosim.sv  Logic held in calibration mode for d_cosim
// -----------------------------------------------------------------------------

// The unchanged logic converts the calibration path from its first
// conversion on, and ATT steps through a fixed schedule. The offset step and
// the settling of the real sequence take 4128 conversions, far beyond a
// transistor run, so the mode, the generator enable and ATT are forced from
// here. The raw code in half LSBs is brought out with a strobe in the last
// cycle of each conversion.
`timescale 1ns / 1ps

module dufcal_calmode_cosim #(
  parameter int CONVERSIONS_PER_SETTING = 3
) (
  input  wire [4:0]  pins_in,
  output wire [12:0] pins_out,
  output wire [30:0] lines_out
);

  wire [9:0] code;
  wire       valid, cal_done, cal_fail;

  dufcal_logic logic_core (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .cal_start (pins_in[2]),
    .comp_p    (pins_in[1]),
    .comp_n    (pins_in[0]),
    .code      (code),
    .valid     (valid),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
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

  // The first conversion after reset is one of VIN. Then ATT11 alone, ATT10
  // alone and ATT9 alone, gains near 0.53, 0.40 and 0.28, each for
  // CONVERSIONS_PER_SETTING conversions.
  int conversion = 0;

  always @(posedge pins_in[4])
    if (logic_core.last_cycle) conversion <= conversion + 1;

  initial begin
    force logic_core.next_mode = logic_core.MODE_CAL;
    force logic_core.gng_en    = 1'b1;
  end

  always @(conversion)
    case ((conversion - 1) / CONVERSIONS_PER_SETTING)
      0:       force logic_core.att = 12'h800;
      1:       force logic_core.att = 12'h400;
      2:       force logic_core.att = 12'h200;
      default: force logic_core.att = 12'h000;
    endcase

  assign pins_out = {logic_core.raw2, logic_core.last_cycle};

endmodule
