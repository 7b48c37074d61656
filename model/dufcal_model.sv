// -----------------------------------------------------------------------------
// dufcal_model.sv  Macro model: logic RTL with the analog block models
// -----------------------------------------------------------------------------

module dufcal_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  real        vin,
  output logic [9:0] code,
  output logic       valid,
  output logic       cal_done,
  output logic       cal_fail
);

  logic        sample;
  logic        top_reset;
  logic        cal_sel;
  logic        zero;
  logic        drv_en;
  logic [11:0] d;
  logic        comp_clk;
  logic [11:0] att;
  logic        gng_en;
  logic        comp_p;
  logic        comp_n;
  real         vgen;
  real         vout;
  real         vs;
  real         vcomp;
  real         vmid;

  dufcal_logic logic_block (
    .clk, .rst_n, .cal_start, .comp_p, .comp_n,
    .code, .valid, .cal_done, .cal_fail,
    .sample, .top_reset, .cal_sel, .zero, .drv_en, .d, .comp_clk, .att, .gng_en
  );

  generator gng (
    .clk    (clk),
    .gng_en (gng_en),
    .vout   (vgen)
  );

  attenuator attenuator_block (
    .clk     (clk),
    .att     (att),
    .sample  (sample),
    .cal_sel (cal_sel),
    .vgen    (vgen),
    .vmid    (vmid),
    .vout    (vout)
  );

  sampler sampler_block (
    .sample  (sample),
    .zero    (zero),
    .cal_sel (cal_sel),
    .vin     (vin),
    .vout    (vout),
    .vmid    (vmid),
    .vs      (vs)
  );

  cdac cdac_block (
    .d     (d),
    .vs    (vs),
    .vcomp (vcomp),
    .vmid  (vmid)
  );

  comparator comparator_block (
    .comp_clk (comp_clk),
    .vcomp    (vcomp),
    .comp_p   (comp_p),
    .comp_n   (comp_n)
  );

endmodule
