// fr_cal: power-up offset calibration

module fr_cal #(
    parameter int SETTLE_CYCLES = 64,
    parameter int HALF_STEP = 630
) (
    input  logic       clk,
    input  logic       en,
    input  logic       qh,
    input  logic       ql,
    output logic       cal,
    output logic [6:0] trim,
    output logic       done
);

  localparam int SUM_BITS = 24;
  localparam int COUNT_BITS = 12;
  localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] ACCUMULATE_LAST = '1;
  localparam logic signed [SUM_BITS-1:0] BELOW_FIRST = -SUM_BITS'(HALF_STEP);
  localparam logic signed [SUM_BITS-1:0] ABOVE_FIRST = {1'b0, {(SUM_BITS - 1){1'b1}}};

  typedef enum logic [1:0] {
    WAIT_ENABLE,
    SETTLE,
    ACCUMULATE,
    HOLD
  } state_t;

  state_t                       state;
  logic                         enable_meta;
  logic                         enable_sync;
  logic [COUNT_BITS-1:0]        count;
  logic [6:0]                   trial_bit;
  logic signed [SUM_BITS-1:0]   sum;
  logic [11:0]                  weight;
  logic signed [SUM_BITS-1:0]   sum_next;
  logic                         keep;
  logic [6:0]                   trim_decided;
  logic signed [SUM_BITS-1:0]   sum_below;
  logic signed [SUM_BITS-1:0]   sum_above;
  logic signed [SUM_BITS-1:0]   below_last;
  logic signed [SUM_BITS-1:0]   above_last;
  logic signed [SUM_BITS:0]     nearer;
  logic                         round_up;

  // Release the reset through two flops
  // EN comes from the host without relation to CLK. EN falling clears every flop at once;
  // EN rising reaches the state machine two edges later, so no flop of the search leaves
  // reset near a clock edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // Weight the outputs by a triangle
  // Sample k of 4096 weighs k + 1 up to 2048, then 4096 - k (a sinc2 window). The sum
  // stays within +-2048 x 2049, inside 24 signed bits, so nothing is truncated.
  assign weight = {1'b0, count[11] ? ~count[10:0] : count[10:0]} + 12'd1;

  // Add y = qh - ql; both high reads as 0, as the DAC's decoder takes it
  always_comb begin
    sum_next = sum;
    if (qh && !ql) sum_next = sum + $signed(SUM_BITS'(weight));
    if (ql && !qh) sum_next = sum - $signed(SUM_BITS'(weight));
  end

  // Decide the trial bit
  // The offset rises with the code, so the bit stays while the residual is below zero: the
  // search ends on the last code below zero.
  assign keep = sum_next < 0;
  assign trim_decided = keep ? trim : (trim & ~trial_bit);

  // Round to the nearer of the two codes about zero
  // The last kept trial was the code found and the last dropped one the code above it, so
  // both residuals are already measured. Code 0 is never tried, so its residual is taken
  // as half a nominal step below zero; code 127 has nothing above it.
  assign below_last = keep ? sum_next : sum_below;
  assign above_last = keep ? sum_above : sum_next;
  assign nearer = (SUM_BITS + 1)'(above_last) + (SUM_BITS + 1)'(below_last);
  assign round_up = nearer < 0;

  // Step through settle, accumulate and decide
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= WAIT_ENABLE;
      count     <= '0;
      trial_bit <= 7'b1000000;
      sum       <= '0;
      sum_below <= BELOW_FIRST;
      sum_above <= ABOVE_FIRST;
      cal       <= 1'b0;
      trim      <= 7'd64;
      done      <= 1'b0;
    end else begin
      case (state)
        WAIT_ENABLE: begin
          if (enable_sync) begin
            state <= SETTLE;
            cal   <= 1'b1;
          end
        end

        SETTLE: begin
          if (count == SETTLE_LAST) begin
            state <= ACCUMULATE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        ACCUMULATE: begin
          count <= count + 1'b1;
          sum   <= sum_next;
          if (count == ACCUMULATE_LAST) begin
            sum       <= '0;
            sum_below <= below_last;
            sum_above <= above_last;
            if (trial_bit[0]) begin
              state <= HOLD;
              trim  <= trim_decided + 7'(round_up);
              cal   <= 1'b0;
              done  <= 1'b1;
            end else begin
              state     <= SETTLE;
              trial_bit <= trial_bit >> 1;
              trim      <= trim_decided | (trial_bit >> 1);
            end
          end
        end

        HOLD: ;

        default: state <= WAIT_ENABLE;
      endcase
    end
  end

endmodule
