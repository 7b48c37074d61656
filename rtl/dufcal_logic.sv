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
  output logic        top_reset,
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
    ST_SEARCH,
    ST_HISTOGRAM,
    ST_CORRECT,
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
      ST_SETTLE, ST_SEARCH, ST_HISTOGRAM: next_mode = MODE_CAL;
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

  // Top-plate reset in the high half of cycle 15, while the drivers hold the
  // mid pattern. One register starts it on the rising edge and the other ends
  // it on the falling edge, so only one input of the gate moves at a time.
  logic reset_set;
  logic reset_end;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) reset_set <= 1'b0;
    else             reset_set <= cycle == 4'd14;

  always_ff @(negedge clk or negedge reset_done)
    if (!reset_done) reset_end <= 1'b0;
    else             reset_end <= last_cycle;

  assign top_reset = reset_set & ~reset_end;

  // Evaluate in the low half of cycles 3 to 14, reset in the high half
  assign comp_clk = compare & ~clk;

  // ---------------------------------------------------------------------------
  // Raw code and output
  // ---------------------------------------------------------------------------

  logic        [11:0] raw2;
  logic signed [9:0]  t2 [8];
  logic               engine_enable;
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

  // Hit target of the sigma search, floor(N * 0.0374724) for a sigma of 256
  // LSB, and the intervals of the offset-corrected raw code in 1/64 LSB
  localparam int TARGET_SHORT = 2455;
  localparam int TARGET_LONG  = 9823;
  localparam int LOWER_FROM   = 27 * 64;
  localparam int LOWER_TO     = 91 * 64;
  localparam int UPPER_FROM   = 965 * 64;
  localparam int UPPER_TO     = 1029 * 64;

  // D(i) is formed in units of 2^-30 half LSBs: the histogram term with
  // P^-1 in 12 fractional bits, NS = 2^22 and Bw = 8
  localparam int  PRODUCT_BITS = 48;
  localparam int  ROUND_SHIFT  = 30;
  localparam int  LIMIT_HALF   = 32;
  localparam logic signed [PRODUCT_BITS-1:0] NS_TERM = 48'sd1 <<< 34;

  logic        engine_clk;
  logic [22:0] count;
  logic [16:0] offset_sum;
  logic signed [17:0] offset_error;
  logic signed [9:0]  offset_correction;
  logic signed [18:0] centred;
  logic        hit;
  logic [18:0] hits;
  logic [3:0]  att_bit;
  logic        long_step;
  logic [22:0] step_samples;
  logic [18:0] target;
  logic [22:0] histogram [1:7];
  logic [2:0]  bin;
  logic        in_bin;
  logic        converted;

  assign engine_enable = state != ST_DONE || start_edge;

  // The engine clock stops once calibration is done
  sg13g2_lgcp_1 engine_gate (
    .GCLK (engine_clk),
    .CLK  (clk),
    .GATE (engine_enable)
  );

  // A conversion of VIN still under way when calibration starts ends
  // without VALID, so that no strobe follows the start request
  assign calibrating  = state != ST_IDLE && state != ST_DONE;
  assign converted    = last_cycle && mode != MODE_VIN;
  assign offset_error = $signed({1'b0, offset_sum}) - 18'(OFFSET_ZERO_SUM);

  // Rounded -O in half LSBs, from the sum in 1/64 LSB
  assign offset_correction = -10'($signed(offset_error + 18'sd16) >>> 5);

  // Outer intervals
  assign centred = $signed({2'b00, raw2, 5'b00000}) - 19'(offset_error);
  assign hit     = (centred >= 19'(LOWER_FROM) && centred < 19'(LOWER_TO))
                || (centred >= 19'(UPPER_FROM) && centred < 19'(UPPER_TO));

  // The last three search steps take 2^18 samples, the first nine 2^16
  assign long_step    = att_bit <= 4'd2;
  assign step_samples = long_step ? 23'((1 << 18) - 1) : 23'((1 << 16) - 1);
  assign target       = long_step ? 19'(TARGET_LONG) : 19'(TARGET_SHORT);

  // Bins of 8 codes centred on raw code 128 i: 256 i - 8 <= raw2 < 256 i + 8
  logic [11:0] raw_shifted;

  assign raw_shifted = raw2 + 12'd8;
  assign bin         = raw_shifted[10:8];
  assign in_bin      = raw_shifted[7:4] == 4'd0 && !raw_shifted[11] && bin != 3'd0;

  // ---------------------------------------------------------------------------
  // Correction arithmetic
  // ---------------------------------------------------------------------------

  // P^-1(i) * 2^12 of the Gaussian bins, mean 528 and sigma 256
  function automatic logic [20:0] inverse_probability(input logic [2:0] index);
    case (index)
      3'd1:    return 21'd1113574;
      3'd2:    return 21'd577745;
      3'd3:    return 21'd384874;
      3'd4:    return 21'd329204;
      3'd5:    return 21'd361558;
      3'd6:    return 21'd509864;
      3'd7:    return 21'd923199;
      default: return 21'd0;
    endcase
  endfunction

  logic [2:0]  index;
  logic [4:0]  multiplier_bit;
  logic [20:0] inverse;
  logic signed [PRODUCT_BITS-1:0] multiplicand;
  logic signed [PRODUCT_BITS-1:0] accumulator;
  logic signed [PRODUCT_BITS-1:0] rounded;
  logic signed [PRODUCT_BITS-1:0] offset_term;
  logic signed [PRODUCT_BITS-1:0] offset_first;
  logic signed [PRODUCT_BITS-1:0] offset_stride;
  logic signed [7:0]  step [1:7];
  logic        implausible;
  logic        too_large;
  logic        att_at_end;

  assign inverse = inverse_probability(index);

  // O Bw (128 i - 528) / 256^2 is offset_error (8 i - 33) in 2^-16 half
  // LSBs, formed as -25 offset_error for i = 1 plus 8 offset_error a bin
  assign offset_first  = -((PRODUCT_BITS'(offset_error) <<< 4) + (PRODUCT_BITS'(offset_error) <<< 3)
                           + PRODUCT_BITS'(offset_error));
  assign offset_stride = PRODUCT_BITS'(offset_error) <<< 3;

  assign rounded   = (accumulator + (48'sd1 <<< (ROUND_SHIFT - 1))) >>> ROUND_SHIFT;
  assign too_large = accumulator > (48'(LIMIT_HALF) <<< ROUND_SHIFT)
                  || accumulator < -(48'(LIMIT_HALF) <<< ROUND_SHIFT);
  assign att_at_end = att == 12'h000 || att == 12'hFFF;

  // Table from the steps, zero at segment 4, each entry less -O
  logic signed [9:0] table_entry [8];

  always_comb begin
    table_entry[4] = 10'sd0;
    table_entry[5] = 10'(step[5]);
    table_entry[6] = 10'(step[5]) + 10'(step[6]);
    table_entry[7] = 10'(step[5]) + 10'(step[6]) + 10'(step[7]);
    table_entry[3] = -10'(step[4]);
    table_entry[2] = -10'(step[4]) - 10'(step[3]);
    table_entry[1] = -10'(step[4]) - 10'(step[3]) - 10'(step[2]);
    table_entry[0] = -10'(step[4]) - 10'(step[3]) - 10'(step[2]) - 10'(step[1]);
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge engine_clk or negedge reset_done)
    if (!reset_done) begin
      state          <= ST_IDLE;
      count          <= 23'd0;
      offset_sum     <= 17'd0;
      hits           <= 19'd0;
      att_bit        <= 4'd11;
      index          <= 3'd1;
      multiplier_bit <= 5'd0;
      multiplicand   <= '0;
      accumulator    <= '0;
      offset_term    <= '0;
      implausible    <= 1'b0;
      gng_en         <= 1'b0;
      att            <= 12'd0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      for (int k = 0; k < 8; k++) t2[k] <= 10'd0;
      for (int k = 1; k < 8; k++) begin
        histogram[k] <= 23'd0;
        step[k]      <= 8'sd0;
      end
    end else begin
      case (state)
        ST_IDLE, ST_DONE:
          if (start_edge) begin
            state      <= ST_OFFSET;
            count      <= 23'd0;
            offset_sum <= 17'd0;
            gng_en     <= 1'b1;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
          end

        ST_OFFSET:
          if (converted && mode == MODE_ZERO) begin
            offset_sum <= offset_sum + 17'(raw2);
            count      <= count + 23'd1;
            if (count == 23'(OFFSET_CONVERSIONS - 1)) begin
              state   <= ST_SETTLE;
              count   <= 23'd0;
              att     <= 12'h800;
              att_bit <= 4'd11;
            end
          end

        ST_SETTLE:
          if (converted && mode == MODE_CAL) begin
            count <= count + 23'd1;
            if (count == 23'(SETTLE_CONVERSIONS - 1)) begin
              state <= ST_SEARCH;
              count <= 23'd0;
              hits  <= 19'd0;
            end
          end

        // More hits in the tails than the target means sigma is too large
        ST_SEARCH:
          if (converted && mode == MODE_CAL) begin
            count <= count + 23'd1;
            hits  <= hits + 19'(hit);
            if (count == step_samples) begin
              count <= 23'd0;
              hits  <= 19'd0;
              if (hits + 19'(hit) > target) att[att_bit] <= 1'b0;
              if (att_bit == 4'd0) begin
                state <= ST_HISTOGRAM;
                for (int k = 1; k < 8; k++) histogram[k] <= 23'd0;
              end else begin
                att[att_bit - 4'd1] <= 1'b1;
                att_bit <= att_bit - 4'd1;
              end
            end
          end

        ST_HISTOGRAM:
          if (converted && mode == MODE_CAL) begin
            count <= count + 23'd1;
            if (in_bin) histogram[bin] <= histogram[bin] + 23'd1;
            if (count == 23'((1 << 22) - 1)) begin
              state          <= ST_CORRECT;
              index          <= 3'd1;
              multiplier_bit <= 5'd21;
              offset_term    <= offset_first;
              implausible    <= 1'b0;
            end
          end

        // D(i) one bin at a time: P^-1(i) H(i) by shift and add over the
        // 21 bits of the ROM word, less NS and the offset term
        ST_CORRECT:
          if (multiplier_bit == 5'd21) begin
            multiplicand   <= PRODUCT_BITS'(histogram[index]);
            accumulator    <= -NS_TERM - (offset_term <<< 16);
            multiplier_bit <= 5'd0;
          end else if (multiplier_bit == 5'd22) begin
            step[index]    <= too_large ? 8'sd0 : 8'(rounded);
            implausible    <= implausible | too_large;
            offset_term    <= offset_term + offset_stride;
            multiplier_bit <= 5'd21;
            index          <= index + 3'd1;
            if (index == 3'd7) state <= ST_CHECK;
          end else begin
            if (inverse[multiplier_bit]) accumulator <= accumulator + multiplicand;
            multiplicand   <= multiplicand <<< 1;
            multiplier_bit <= multiplier_bit == 5'd20 ? 5'd22 : multiplier_bit + 5'd1;
          end

        // A search stuck at an end of ATT or a step beyond 16 LSB keeps the
        // offset correction alone
        ST_CHECK: begin
          for (int k = 0; k < 8; k++)
            t2[k] <= (implausible || att_at_end) ? offset_correction : table_entry[k] + offset_correction;
          cal_fail <= implausible || att_at_end;
          gng_en   <= 1'b0;
          att      <= 12'd0;
          cal_done <= 1'b1;
          state    <= ST_DONE;
        end

        default: state <= ST_IDLE;
      endcase
    end

endmodule
