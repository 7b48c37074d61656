// -----------------------------------------------------------------------------
// harness.sv  Records of the macro model for the model and logic benches
// -----------------------------------------------------------------------------

// Plusargs: +record=PREFIX for the files, +before=N and +after=N ramp
// conversions for code density, +sine=N with +cycles=M for a coherent record
// at -1 dBFS, +checks=N conversions from +check_from to +check_to (LSB)
// listed with raw code, first three decisions and code, +restart=1 for a
// second calibration, +calibrate=0 for none, +raw=FILE for every
// calibration conversion.
module harness (
  input  logic clk,
  output logic done
);

  import dufcal_model_pkg::*;

  localparam real FULL_SCALE_V = 0.8;
  localparam real RAMP_MARGIN  = 24.0;

  logic       rst_n;
  logic       cal_start;
  real        vin;
  logic [9:0] code;
  logic       valid;
  logic       cal_done;
  logic       cal_fail;

  dufcal_model model (.*);

  typedef enum logic [2:0] {RESET, BEFORE, CALIBRATE, AFTER, SINE, CHECKS, FINISHED} phase_t;

  string  prefix;
  int     ramp_before;
  int     ramp_after;
  int     sine_length;
  int     sine_cycles;
  int     checks;
  int     restart;
  int     calibrate;
  real    check_from;
  real    check_to;
  logic [11:0] final_att;
  int     raw_file;
  int     valid_strobes;
  longint calibration_conversions;
  real    sigma_sum;
  real    sigma_square;
  longint sigma_count;

  // ---------------------------------------------------------------------------
  // Records
  // ---------------------------------------------------------------------------

  phase_t phase;
  int     wait_cycles;
  int     conversion;
  int     runs;
  bit     requested;
  bit     counting;
  int     counts [1024];
  int     record_file;
  real    ramp_step;
  real    amplitude;

  // Code density of a rising ramp from 24 LSB below code 0 to 24 LSB above
  // code 1023; the first VALID of a record belongs to a conversion sampled
  // before it and is dropped
  function automatic real ramp_input(input int n, input int count);
    return (-512.0 - RAMP_MARGIN + (n + 0.5) * (1024.0 + 2.0 * RAMP_MARGIN) / count) * LSB_V;
  endfunction

  task automatic write_ramp(input string name, input int count);
    int file = $fopen({prefix, "_", name, ".hist"}, "w");
    $fwrite(file, "ramp_from_lsb %f\nramp_step_lsb %.9f\nsamples %0d\n", -512.0 - RAMP_MARGIN,
            (1024.0 + 2.0 * RAMP_MARGIN) / count, count);
    for (int k = 0; k < 1024; k++) $fwrite(file, "%0d\n", counts[k]);
    $fclose(file);
    for (int k = 0; k < 1024; k++) counts[k] = 0;
  endtask

  task automatic report_calibration(input int run);
    $display("run%0d_cal_fail = %0d", run, cal_fail);
    $display("run%0d_att = %0d", run, final_att);
    for (int k = 0; k < 8; k++) $display("run%0d_t2_%0d = %0d", run, k, model.logic_block.t2[k]);
    $display("run%0d_offset_error = %0d", run, model.logic_block.offset_error);
    for (int k = 1; k < 8; k++) $display("run%0d_h%0d = %0d", run, k, model.logic_block.histogram[k]);
  endtask

  // The phase after a calibration or a record
  function automatic phase_t next_phase(input phase_t from);
    if (from < BEFORE   && ramp_before > 0) return BEFORE;
    if (from < CALIBRATE && calibrate != 0) return CALIBRATE;
    if (from < AFTER    && ramp_after > 0)  return AFTER;
    if (from < SINE     && sine_length > 0) return SINE;
    if (from < CHECKS   && checks > 0)      return CHECKS;
    return FINISHED;
  endfunction

  // ---------------------------------------------------------------------------
  // Calibration records
  // ---------------------------------------------------------------------------

  // Every calibration conversion: engine state, ZERO and the raw code in two bytes
  always @(posedge clk)
    if (model.logic_block.converted && model.logic_block.calibrating) begin
      calibration_conversions++;
      if (raw_file != 0)
        $fwrite(raw_file, "%c%c", {model.logic_block.state, model.logic_block.mode == model.logic_block.MODE_ZERO,
                                   model.logic_block.raw2[11:8]}, model.logic_block.raw2[7:0]);
      if (model.logic_block.state == model.logic_block.ST_HISTOGRAM) begin
        sigma_sum    += model.vs / LSB_V;
        sigma_square += (model.vs / LSB_V) ** 2;
        sigma_count++;
      end
    end

  // ATT as the search left it, before the done step clears it
  always @(posedge clk)
    if (model.logic_block.state == model.logic_block.ST_CHECK) final_att <= model.att;

  // ---------------------------------------------------------------------------
  // Top-plate reset
  // ---------------------------------------------------------------------------

  // The DAC model carries no sample over to the next, which holds only if
  // every sampling after the first follows a top-plate reset, and the reset
  // comes with SAMPLE low and the drivers on the mid pattern. Each half clock
  // is judged as it ends.
  int samplings;
  int reset_faults;
  bit reset_seen;
  bit sample_seen;

  task automatic watch_reset();
    if (model.top_reset) begin
      if (model.sample || !model.zero || !model.drv_en) reset_faults++;
      reset_seen = 1'b1;
    end
    if (model.sample && !sample_seen) begin
      if (samplings > 0 && !reset_seen) reset_faults++;
      samplings++;
      reset_seen = 1'b0;
    end
    sample_seen = model.sample;
  endtask

  always @(posedge clk) watch_reset();
  always @(negedge clk) watch_reset();

  final begin
    $display("samplings = %0d", samplings);
    $display("reset_faults = %0d", reset_faults);
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    string raw_name;
    done = 1'b0;
    rst_n = 1'b0;
    cal_start = 1'b0;
    vin = 0.0;
    valid_strobes = 0;
    calibration_conversions = 0;
    sigma_sum = 0.0;
    sigma_square = 0.0;
    sigma_count = 0;
    samplings = 0;
    reset_faults = 0;
    reset_seen = 1'b0;
    sample_seen = 1'b0;
    if (!$value$plusargs("record=%s", prefix)) prefix = "model";
    if (!$value$plusargs("before=%d", ramp_before)) ramp_before = 0;
    if (!$value$plusargs("after=%d", ramp_after)) ramp_after = 0;
    if (!$value$plusargs("sine=%d", sine_length)) sine_length = 0;
    if (!$value$plusargs("cycles=%d", sine_cycles)) sine_cycles = 0;
    if (!$value$plusargs("checks=%d", checks)) checks = 0;
    if (!$value$plusargs("restart=%d", restart)) restart = 0;
    if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 1;
    check_from = setting_or("check_from", -520.0);
    check_to   = setting_or("check_to", 520.0);
    raw_file = 0;
    if ($value$plusargs("raw=%s", raw_name)) raw_file = $fopen(raw_name, "wb");
    amplitude = FULL_SCALE_V * 10.0 ** (-1.0 / 20.0);
    for (int k = 0; k < 1024; k++) counts[k] = 0;
    phase = RESET;
    wait_cycles = 0;
    conversion = -1;
    runs = 0;
    requested = 1'b0;
    counting = 1'b0;
  end

  always @(posedge clk) begin
    wait_cycles++;
    if (valid && counting) valid_strobes++;
    case (phase)
      RESET:
        if (wait_cycles == 4) rst_n <= 1'b1;
        else if (wait_cycles == 44) begin
          phase = next_phase(RESET);
          conversion = -1;
          wait_cycles = 0;
        end

      // CAL_START rises just after a VALID, so that no conversion of VIN
      // ends while the request passes the synchroniser, and every VALID up
      // to CAL_DONE is counted
      CALIBRATE:
        if (!requested) begin
          if (valid) begin
            requested = 1'b1;
            counting  = 1'b1;
            cal_start <= 1'b1;
            wait_cycles = 0;
          end
        end else begin
          if (wait_cycles == 4) cal_start <= 1'b0;
          if (wait_cycles > 64 && cal_done) begin
            counting = 1'b0;
            requested = 1'b0;
            runs++;
            report_calibration(runs);
            if (runs > 1 || restart == 0) begin
              if (raw_file != 0) $fclose(raw_file);
              $display("valid_in_calibration = %0d", valid_strobes);
              $display("calibration_conversions = %0d", calibration_conversions);
              if (sigma_count > 1)
                $display("sampled_sigma_lsb = %.4f",
                         $sqrt(sigma_square / sigma_count - (sigma_sum / sigma_count) ** 2));
              phase = next_phase(CALIBRATE);
            end
          end
        end

      // One input a conversion, set while SAMPLE is high for the conversion
      // whose VALID comes next
      BEFORE, AFTER, SINE, CHECKS:
        if (valid) begin
          if (conversion >= 0) begin
            if (phase == SINE) $fwrite(record_file, "%0d\n", code);
            else if (phase == CHECKS)
              $fwrite(record_file, "%0d %0d %0d\n", model.logic_block.raw2, model.logic_block.result[11:9], code);
            else counts[code]++;
          end else if (phase == SINE) begin
            record_file = $fopen({prefix, "_sine.txt"}, "w");
            $fwrite(record_file, "samples %0d\ncycles %0d\n", sine_length, sine_cycles);
          end else if (phase == CHECKS) record_file = $fopen({prefix, "_check.txt"}, "w");

          if (conversion + 1 == (phase == BEFORE ? ramp_before : phase == AFTER ? ramp_after
                                 : phase == SINE ? sine_length : checks)) begin
            if (phase == BEFORE) write_ramp("before", ramp_before);
            else if (phase == AFTER) write_ramp("after", ramp_after);
            else $fclose(record_file);
            phase = next_phase(phase);
            conversion = -1;
            wait_cycles = 0;
          end else begin
            conversion++;
            case (phase)
              BEFORE:  vin <= ramp_input(conversion, ramp_before);
              AFTER:   vin <= ramp_input(conversion, ramp_after);
              SINE:    vin <= amplitude * $sin(2.0 * PI * sine_cycles * conversion / sine_length);
              default: vin <= (check_from + (check_to - check_from) * (conversion + 0.5) / checks) * LSB_V;
            endcase
          end
        end

      default: done <= 1'b1;
    endcase
  end

endmodule
