module sequencer #(
  parameter int BIAS_TIMEOUT = 2048,
  parameter int CAL_TIMEOUT  = 4096
) (
  input  logic clk312,
  input  logic rst_n,
  input  logic enable,
  input  logic dcc_override,
  input  logic bias_ok,
  input  logic loop_done,
  input  logic loop_saturated,
  output logic en,
  output logic loop_start,
  output logic loop_abort,
  output logic cal_done,
  output logic cal_timeout,
  output logic cal_saturated,
  output logic bias_timeout
);

  localparam int COUNT_WIDTH = $clog2((BIAS_TIMEOUT > CAL_TIMEOUT ? BIAS_TIMEOUT : CAL_TIMEOUT) + 1);
  localparam logic [COUNT_WIDTH-1:0] BIAS_LAST = COUNT_WIDTH'(BIAS_TIMEOUT - 1);
  localparam logic [COUNT_WIDTH-1:0] CAL_LAST  = COUNT_WIDTH'(CAL_TIMEOUT - 1);

  typedef enum logic [2:0] {IDLE, BIAS_WAIT, BIAS_FAIL, CALIBRATE, RUN} state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;

  assign loop_abort = (state == CALIBRATE) && (!enable || (!loop_done && count == CAL_LAST));

  always_ff @(posedge clk312 or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      count         <= '0;
      en            <= 1'b0;
      loop_start    <= 1'b0;
      cal_done      <= 1'b0;
      cal_timeout   <= 1'b0;
      cal_saturated <= 1'b0;
      bias_timeout  <= 1'b0;
    end else begin
      loop_start <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        en    <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state         <= BIAS_WAIT;
            en            <= 1'b1;
            count         <= '0;
            cal_done      <= 1'b0;
            cal_timeout   <= 1'b0;
            cal_saturated <= 1'b0;
            bias_timeout  <= 1'b0;
          end

          BIAS_WAIT:
            if (bias_ok) begin
              count <= '0;
              if (dcc_override) begin
                state <= RUN;
              end else begin
                state      <= CALIBRATE;
                loop_start <= 1'b1;
              end
            end else if (count == BIAS_LAST) begin
              bias_timeout <= 1'b1;
              state        <= BIAS_FAIL;
            end else begin
              count <= count + 1'b1;
            end

          // loop_start is registered, so the loop's done flag is still low here
          CALIBRATE:
            if (loop_done && !loop_start) begin
              cal_done      <= 1'b1;
              cal_saturated <= loop_saturated;
              state         <= RUN;
            end else if (count == CAL_LAST) begin
              cal_timeout <= 1'b1;
              state       <= RUN;
            end else begin
              count <= count + 1'b1;
            end

          // BIAS_FAIL and RUN wait for enable to fall
          default: ;
        endcase
      end
    end

endmodule
