module tx_logic #(
  parameter int SETTLE_CYCLES = 64,
  parameter int BIAS_TIMEOUT  = 2048,
  parameter int CAL_TIMEOUT   = 4096
) (
  input  logic        clk312,
  input  logic        rst_n,

  // register port
  input  logic        reg_clk,
  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // data
  input  logic [15:0] word,
  output logic        word_clk,
  output logic [7:0]  lane_byte,

  // replica and duty correction
  input  logic        bias_ok,
  input  logic        det_out,
  output logic        en,
  output logic        det_swap,
  output logic        det_strobe,
  output logic [7:0]  dcc_code,
  output logic [4:0]  ffe_sel
);

  logic rst312_n, reg_rst_n;

  reset_synchroniser clk312_reset (.clk(clk312), .rst_n(rst_n), .sync_rst_n(rst312_n));
  reset_synchroniser reg_reset    (.clk(reg_clk), .rst_n(rst_n), .sync_rst_n(reg_rst_n));

  // registers
  logic       enable, prbs_enable, dcc_override;
  logic [7:0] override_code;
  logic       cal_done, cal_timeout, cal_saturated, bias_timeout;

  regs registers (
    .reg_clk(reg_clk), .reg_rst_n(reg_rst_n),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .clk312(clk312), .rst312_n(rst312_n),
    .enable(enable), .prbs_enable(prbs_enable), .dcc_override(dcc_override),
    .ffe_code(ffe_sel), .override_code(override_code),
    .bias_ok(bias_ok), .cal_done(cal_done), .cal_timeout(cal_timeout),
    .cal_saturated(cal_saturated), .bias_timeout(bias_timeout), .applied_code(dcc_code)
  );

  // data path
  logic [15:0] prbs_word, source;
  logic        capture;

  prbs7 generator (
    .clk(clk312), .rst_n(rst312_n),
    .load(!prbs_enable), .seed(7'h7f), .advance(capture),
    .word(prbs_word)
  );

  assign source = prbs_enable ? prbs_word : word;

  gearbox serialiser (
    .clk312(clk312), .rst_n(rst312_n),
    .word(source), .word_clk(word_clk), .capture(capture), .lane_byte(lane_byte)
  );

  // bring-up and duty correction
  logic       bias_ok_sync;
  logic       loop_start, loop_abort, loop_done, loop_saturated;
  logic [7:0] loop_code;
  logic       loop_swap, loop_strobe;

  synchroniser #(.WIDTH(1)) bias_sync (
    .clk(clk312), .rst_n(rst312_n), .d(bias_ok), .q(bias_ok_sync)
  );

  sequencer #(.BIAS_TIMEOUT(BIAS_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT)) bring_up (
    .clk312(clk312), .rst_n(rst312_n),
    .enable(enable), .dcc_override(dcc_override), .bias_ok(bias_ok_sync),
    .loop_done(loop_done), .loop_saturated(loop_saturated),
    .en(en), .loop_start(loop_start), .loop_abort(loop_abort),
    .cal_done(cal_done), .cal_timeout(cal_timeout),
    .cal_saturated(cal_saturated), .bias_timeout(bias_timeout)
  );

  dcc_loop #(.SETTLE_CYCLES(SETTLE_CYCLES)) duty_loop (
    .clk312(clk312), .rst_n(rst312_n),
    .start(loop_start), .abort(loop_abort), .det_out(det_out),
    .det_swap(loop_swap), .det_strobe(loop_strobe), .code(loop_code),
    .done(loop_done), .saturated(loop_saturated)
  );

  // code, swap and strobe leave through one register stage together
  always_ff @(posedge clk312 or negedge rst312_n)
    if (!rst312_n) begin
      dcc_code   <= 8'd128;
      det_swap   <= 1'b0;
      det_strobe <= 1'b0;
    end else begin
      dcc_code   <= dcc_override ? override_code : loop_code;
      det_swap   <= loop_swap;
      det_strobe <= loop_strobe;
    end

endmodule
