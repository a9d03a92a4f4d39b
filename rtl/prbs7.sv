module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] state;

  // x^7 + x^6 + 1, the new bit shifted in at the bottom, first bit in word[0]
  function automatic logic [15:0] sequence_from(input logic [6:0] start);
    logic [6:0]  shift;
    logic [15:0] bits;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return bits;
  endfunction

  assign word = sequence_from(state);

  // after 16 shifts the state holds the last seven bits, the newest at the bottom
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= 7'h7f;
    else if (load)
      state <= seed;
    else if (advance)
      state <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

endmodule
