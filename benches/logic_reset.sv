// -----------------------------------------------------------------------------
// logic_reset.sv  Reset test of the logic in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        cal_start = 1'b0;
  logic        comp_p = 1'b0;
  logic        comp_n = 1'b1;
  logic [9:0]  code;
  logic        valid, cal_done, cal_fail, sample, top_reset, cal_sel, zero, drv_en, comp_clk, gng_en;
  logic [11:0] d, att;
  int          unknowns = 0;
  int          checks = 0;
  int          seed = 7;

  dufcal_logic dut (.*);

  always #31.25 clk = ~clk;

  // Every output, at both clock phases
  task automatic check_outputs(string phase);
    logic [43:0] outputs;
    outputs = {code, valid, cal_done, cal_fail, sample, top_reset, cal_sel, zero, drv_en, d, comp_clk, att, gng_en};
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %s at %0t ns: %b", phase, $time, outputs);
    end
  endtask

  // The comparator outputs are unknown until its first evaluation, so they
  // toggle from the start to show that no unknown input reaches a register
  always @(posedge clk) begin
    comp_p <= 1'($random(seed));
    comp_n <= ~comp_p;
  end

  initial begin
    comp_p = 1'bx;
    comp_n = 1'bx;
    cal_start = 1'bx;
    #1 rst_n = 1'b0;
    #4;
    check_outputs("in reset");
    cal_start = 1'b0;
    repeat (3) @(negedge clk) check_outputs("in reset");
    rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk) #1 check_outputs("after rising edge");
      @(negedge clk) #1 check_outputs("after falling edge");
    end
    cal_start = 1'b1;
    repeat (40) begin
      @(posedge clk) #1 check_outputs("in calibration");
      @(negedge clk) #1 check_outputs("in calibration");
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
