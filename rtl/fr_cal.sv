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
  localparam logic signed [SUM_BITS-1:0] THRESHOLD = SUM_BITS'(HALF_STEP);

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
  // The offset rises with the code, so the bit stays while the residual is below half a
  // step: the search ends on the nearest code.
  assign keep = sum_next < THRESHOLD;
  assign trim_decided = keep ? trim : (trim & ~trial_bit);

  // Step through settle, accumulate and decide
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= WAIT_ENABLE;
      count     <= '0;
      trial_bit <= 7'b1000000;
      sum       <= '0;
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
            sum <= '0;
            if (trial_bit[0]) begin
              state <= HOLD;
              trim  <= trim_decided;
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
