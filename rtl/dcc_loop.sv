module dcc_loop #(
  parameter int SETTLE_CYCLES = 64
) (
  input  logic       clk312,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       det_out,
  output logic       det_swap,
  output logic       det_strobe,
  output logic [7:0] code,
  output logic       done,
  output logic       saturated
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);

  typedef enum logic [2:0] {IDLE, SETTLE, STROBE, WAIT, DECIDE, FINISHED} state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             step;
  logic [7:0]             result, first_result;
  logic                   keep;
  logic [7:0]             found;
  logic                   first_end, second_end;
  logic [7:0]             midpoint;

  // swap low: det_out high means duty above 50%, so the code must go down
  // swap high: det_out high means duty below 50%, so the code must go up
  assign keep  = det_swap ? det_out : ~det_out;
  assign found = keep ? (result | (8'd1 << step)) : result;

  assign first_end  = (first_result == 8'd0) || (first_result == 8'd255);
  assign second_end = (found == 8'd0) || (found == 8'd255);
  assign midpoint   = 8'(({1'b0, first_result} + {1'b0, found} + 9'd1) >> 1);

  always_ff @(posedge clk312 or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      step         <= 3'd7;
      result       <= '0;
      first_result <= '0;
      code         <= 8'd128;
      det_swap     <= 1'b0;
      det_strobe   <= 1'b0;
      done         <= 1'b0;
      saturated    <= 1'b0;
    end else if (abort) begin
      state      <= IDLE;
      det_swap   <= 1'b0;
      det_strobe <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start) begin
            state     <= SETTLE;
            count     <= '0;
            step      <= 3'd7;
            result    <= '0;
            code      <= 8'd128;
            det_swap  <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
          end

        // detector filter settling after a code or swap change
        SETTLE:
          if (count == SETTLE_LAST) begin
            det_strobe <= 1'b1;
            state      <= STROBE;
          end else begin
            count <= count + 1'b1;
          end

        // the outputs leave one cycle later through tx_logic's registers, and det_out
        // is valid half a period after the strobe, so it is read two periods after it
        STROBE: begin
          det_strobe <= 1'b0;
          state      <= WAIT;
        end

        WAIT: state <= DECIDE;

        DECIDE: begin
          count <= '0;
          if (step != 3'd0) begin
            result <= found;
            step   <= step - 3'd1;
            code   <= found | (8'd1 << (step - 3'd1));
            state  <= SETTLE;
          end else if (!det_swap) begin
            first_result <= found;
            result       <= '0;
            step         <= 3'd7;
            code         <= 8'd128;
            det_swap     <= 1'b1;
            state        <= SETTLE;
          end else begin
            // a search that ends on an end code keeps it
            if (first_end)
              code <= first_result;
            else if (second_end)
              code <= found;
            else
              code <= midpoint;
            saturated <= first_end || second_end;
            done      <= 1'b1;
            det_swap  <= 1'b0;
            state     <= FINISHED;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
