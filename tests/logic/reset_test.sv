`timescale 1ns / 1ps

module reset_test;

  logic        clk312 = 1'b0;
  logic        reg_clk = 1'b0;
  logic        rst_n;
  logic [2:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_wdata = '0;
  logic [15:0] word = '0;
  logic        bias_ok = 1'b0;
  logic        det_out = 1'b0;

  logic [7:0]  reg_rdata, lane_byte, dcc_code;
  logic [4:0]  ffe_sel;
  logic        word_clk, en, det_swap, det_strobe;

  always #1.6 clk312 = ~clk312;
  always #10.3 reg_clk = ~reg_clk;

  tx_logic dut (
    .clk312(clk312), .rst_n(rst_n),
    .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .word(word), .word_clk(word_clk), .lane_byte(lane_byte),
    .bias_ok(bias_ok), .det_out(det_out), .en(en), .det_swap(det_swap), .det_strobe(det_strobe),
    .dcc_code(dcc_code), .ffe_sel(ffe_sel)
  );

  logic [32:0] outputs;
  logic [32:0] unknown = '0;

  assign outputs = {reg_rdata, word_clk, lane_byte, en, det_swap, det_strobe, dcc_code, ffe_sel};

  task automatic look(input string moment);
    for (int i = 0; i < 33; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d %s", i, moment);
      end
  endtask

  int count;

  initial begin
    rst_n = 1'b0;

    // clocks run under reset, then after its release
    #100 look("under reset");
    rst_n = 1'b1;
    #50 look("50 ns after release");
    #500 look("550 ns after release");

    count = 0;
    for (int i = 0; i < 33; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
