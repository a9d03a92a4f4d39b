module gearbox (
  input  logic        clk312,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        word_clk,
  output logic        capture,
  output logic [7:0]  lane_byte
);

  logic [7:0] high_byte;

  // word_clk rises on the edge after a capture, so a sender launching on it
  // changes the word a whole clk312 period before the next capture
  assign capture = word_clk;

  always_ff @(posedge clk312 or negedge rst_n)
    if (!rst_n) begin
      word_clk  <= 1'b0;
      high_byte <= '0;
      lane_byte <= '0;
    end else begin
      word_clk <= ~word_clk;
      if (capture) begin
        lane_byte <= word[7:0];
        high_byte <= word[15:8];
      end else begin
        lane_byte <= high_byte;
      end
    end

endmodule
