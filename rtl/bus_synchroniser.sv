module bus_synchroniser #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta, first, second;

  // for quasi-static buses: the output loads only when two successive synchronised
  // samples agree, so bits that cross in different cycles never show a mixed value
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= RESET;
      first  <= RESET;
      second <= RESET;
      q      <= RESET;
    end else begin
      meta   <= d;
      first  <= meta;
      second <= first;
      if (first == second) q <= second;
    end

endmodule
