// -----------------------------------------------------------------------------
// dufcal_logic.sv  SAR control and start-up calibration engine
// -----------------------------------------------------------------------------

module dufcal_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        comp_p,
  input  logic        comp_n,
  output logic [9:0]  code,
  output logic        valid,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        sample,
  output logic        cal_sel,
  output logic        zero,
  output logic        drv_en,
  output logic [11:0] d,
  output logic        comp_clk,
  output logic [11:0] att,
  output logic        gng_en
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam int OFFSET_CONVERSIONS = 32;
  localparam int SETTLE_CONVERSIONS = 4096;

  // Sum of 32 raw codes for a zero input, which lies on the 1055/1056 transition
  localparam int OFFSET_ZERO_SUM    = 32 * 1055 + 16;

  typedef enum logic [1:0] {MODE_VIN, MODE_ZERO, MODE_CAL} mode_t;

  typedef enum logic [2:0] {
    ST_IDLE,
    ST_OFFSET,
    ST_SETTLE,
    ST_CHECK,
    ST_DONE
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset and start request
  // ---------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_done = reset_sync[1];

  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) start_sync <= 3'b000;
    else             start_sync <= {start_sync[1:0], cal_start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  // ---------------------------------------------------------------------------
  // Conversion sequence
  // ---------------------------------------------------------------------------

  logic [3:0]  cycle;
  logic        last_cycle;
  logic        trial;
  logic [3:0]  trial_bit;
  logic        decision;
  mode_t       mode;
  mode_t       next_mode;
  state_t      state;
  logic [11:0] result;
  logic        compare;

  assign last_cycle = cycle == 4'd15;
  assign trial      = cycle >= 4'd3 && cycle <= 4'd14;
  assign trial_bit  = 4'd14 - cycle;
  assign decision   = comp_p & ~comp_n;

  always_comb
    case (state)
      ST_OFFSET: next_mode = MODE_ZERO;
      ST_SETTLE: next_mode = MODE_CAL;
      default:   next_mode = MODE_VIN;
    endcase

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      cycle   <= 4'd0;
      mode    <= MODE_VIN;
      cal_sel <= 1'b0;
      drv_en  <= 1'b0;
      zero    <= 1'b0;
      d       <= 12'd0;
      result  <= 12'd0;
      compare <= 1'b0;
    end else begin
      cycle   <= cycle + 4'd1;
      compare <= cycle >= 4'd2 && cycle <= 4'd13;

      // Start of a conversion
      if (last_cycle) begin
        mode    <= next_mode;
        cal_sel <= next_mode == MODE_CAL;
        drv_en  <= next_mode == MODE_ZERO;
        zero    <= next_mode == MODE_ZERO;
      end

      // First trial, MSB set on the released array
      if (cycle == 4'd2) begin
        drv_en <= 1'b1;
        zero   <= 1'b0;
        d      <= 12'b1000_0000_0000;
      end

      // Decision of the trial evaluated in the low half of the cycle
      if (trial) begin
        d[trial_bit] <= decision;
        if (trial_bit != 4'd0) d[trial_bit - 4'd1] <= 1'b1;
      end

      // Mid pattern on both sides before the next sampling
      if (cycle == 4'd14) begin
        zero   <= 1'b1;
        result <= {d[11:1], decision};
      end
    end

  // The input switches close half a clock after the drivers release and
  // open half a clock before they take the array again
  always_ff @(negedge clk or negedge reset_done)
    if (!reset_done)         sample <= 1'b0;
    else if (cycle == 4'd0)  sample <= 1'b1;
    else if (cycle == 4'd2)  sample <= 1'b0;

  // Evaluate in the low half of cycles 3 to 14, reset in the high half
  assign comp_clk = compare & ~clk;

  // ---------------------------------------------------------------------------
  // Raw code and output
  // ---------------------------------------------------------------------------

  logic        [11:0] raw2;
  logic        [9:0]  t2 [8];
  logic signed [9:0]  correction;
  logic signed [13:0] corrected;
  logic signed [13:0] shifted;
  logic               calibrating;

  // Half LSBs: 2 * sum(w * b) + dummy, weights 512 256 128 32 64 32 16 8 4 2 1
  assign raw2 = 12'd1024 * result[11] + 12'd512 * result[10] + 12'd256 * result[9]
              + 12'd64   * result[8]  + 12'd128 * result[7]  + 12'd64  * result[6]
              + 12'd32   * result[5]  + 12'd16  * result[4]  + 12'd8   * result[3]
              + 12'd4    * result[2]  + 12'd2   * result[1]  + 12'd1   * result[0];

  assign correction = t2[result[11:9]];
  assign corrected  = $signed({2'b00, raw2}) + 14'(correction);
  assign shifted    = (corrected >>> 1) - 14'sd16;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      code  <= 10'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (last_cycle && mode == MODE_VIN && !calibrating) begin
        valid <= 1'b1;
        if (shifted < 0)              code <= 10'd0;
        else if (shifted > 14'sd1023) code <= 10'd1023;
        else                          code <= shifted[9:0];
      end
    end

  // ---------------------------------------------------------------------------
  // Calibration engine
  // ---------------------------------------------------------------------------

  logic        engine_enable;
  logic [12:0] count;
  logic [16:0] offset_sum;
  logic signed [17:0] offset_error;
  logic signed [9:0]  offset_correction;
  logic        att_in_range;
  logic        converted;

  assign engine_enable = state != ST_DONE || start_edge;

  // A conversion of VIN still under way when calibration starts ends
  // without VALID, so that no strobe follows the start request
  assign calibrating   = state != ST_IDLE && state != ST_DONE;
  assign converted     = last_cycle && mode != MODE_VIN;
  assign offset_error  = $signed({1'b0, offset_sum}) - 18'(OFFSET_ZERO_SUM);

  // Rounded -O in half LSBs, from the sum in 1/64 LSB
  assign offset_correction = -10'($signed(offset_error + 18'sd16) >>> 5);

  // The sigma search is not built yet, so ATT never ends inside its range and
  // the check keeps the offset correction alone
  assign att_in_range = 1'b0;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      state      <= ST_IDLE;
      count      <= 13'd0;
      offset_sum <= 17'd0;
      gng_en     <= 1'b0;
      att        <= 12'd0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      for (int k = 0; k < 8; k++) t2[k] <= 10'd0;
    end else if (engine_enable) begin
      case (state)
        ST_IDLE, ST_DONE:
          if (start_edge) begin
            state      <= ST_OFFSET;
            count      <= 13'd0;
            offset_sum <= 17'd0;
            gng_en     <= 1'b1;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
          end

        ST_OFFSET:
          if (converted && mode == MODE_ZERO) begin
            offset_sum <= offset_sum + 17'(raw2);
            count      <= count + 13'd1;
            if (count == 13'(OFFSET_CONVERSIONS - 1)) begin
              state <= ST_SETTLE;
              count <= 13'd0;
              att   <= 12'b1000_0000_0000;
            end
          end

        ST_SETTLE:
          if (converted && mode == MODE_CAL) begin
            count <= count + 13'd1;
            if (count == 13'(SETTLE_CONVERSIONS - 1)) state <= ST_CHECK;
          end

        ST_CHECK: begin
          for (int k = 0; k < 8; k++) t2[k] <= offset_correction;
          cal_fail <= !att_in_range;
          gng_en   <= 1'b0;
          att      <= 12'd0;
          cal_done <= 1'b1;
          state    <= ST_DONE;
        end

        default: state <= ST_IDLE;
      endcase
    end

endmodule
