module regs (
  // register port
  input  logic        reg_clk,
  input  logic        reg_rst_n,
  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // control to clk312
  input  logic        clk312,
  input  logic        rst312_n,
  output logic        enable,
  output logic        prbs_enable,
  output logic        dcc_override,
  output logic [4:0]  ffe_code,
  output logic [7:0]  override_code,

  // status from clk312 and the replica
  input  logic        bias_ok,
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        cal_saturated,
  input  logic        bias_timeout,
  input  logic [7:0]  applied_code
);

  localparam logic [2:0] ADDR_CTRL       = 3'd0;
  localparam logic [2:0] ADDR_FFE        = 3'd1;
  localparam logic [2:0] ADDR_DCC        = 3'd2;
  localparam logic [2:0] ADDR_STATUS     = 3'd3;
  localparam logic [2:0] ADDR_DCC_RESULT = 3'd4;

  // clk_alive toggles every 32 clk312 cycles and reads low after 255 quiet reg_clk cycles
  localparam int ALIVE_QUIET = 255;

  logic [2:0] ctrl;
  logic [4:0] ffe;
  logic [7:0] dcc;

  // register writes
  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      ctrl <= '0;
      ffe  <= '0;
      dcc  <= 8'd128;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL: ctrl <= reg_wdata[2:0];
        ADDR_FFE:  ffe  <= reg_wdata[4:0];
        ADDR_DCC:  dcc  <= reg_wdata;
        default: ;
      endcase
    end

  // control into clk312
  synchroniser #(.WIDTH(3)) ctrl_sync (
    .clk(clk312), .rst_n(rst312_n), .d(ctrl),
    .q({dcc_override, prbs_enable, enable})
  );

  bus_synchroniser #(.WIDTH(5), .RESET(5'd0)) ffe_sync (
    .clk(clk312), .rst_n(rst312_n), .d(ffe), .q(ffe_code)
  );

  bus_synchroniser #(.WIDTH(8), .RESET(8'd128)) dcc_sync (
    .clk(clk312), .rst_n(rst312_n), .d(dcc), .q(override_code)
  );

  // clock alive toggle
  logic [4:0] alive_count;
  logic       alive_toggle;

  always_ff @(posedge clk312 or negedge rst312_n)
    if (!rst312_n) begin
      alive_count  <= '0;
      alive_toggle <= 1'b0;
    end else begin
      alive_count <= alive_count + 5'd1;
      if (alive_count == '1) alive_toggle <= ~alive_toggle;
    end

  // status into reg_clk
  logic [5:0] status_sync;
  logic [7:0] result_sync;
  logic       alive_seen, clk_alive;
  logic [7:0] quiet_count;

  synchroniser #(.WIDTH(6)) status_synchroniser (
    .clk(reg_clk), .rst_n(reg_rst_n),
    .d({bias_timeout, cal_saturated, cal_timeout, cal_done, bias_ok, alive_toggle}),
    .q(status_sync)
  );

  bus_synchroniser #(.WIDTH(8), .RESET(8'd128)) result_synchroniser (
    .clk(reg_clk), .rst_n(reg_rst_n), .d(applied_code), .q(result_sync)
  );

  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      alive_seen  <= 1'b0;
      clk_alive   <= 1'b0;
      quiet_count <= '0;
    end else begin
      alive_seen <= status_sync[0];
      if (alive_seen != status_sync[0]) begin
        clk_alive   <= 1'b1;
        quiet_count <= '0;
      end else if (quiet_count == 8'(ALIVE_QUIET)) begin
        clk_alive <= 1'b0;
      end else begin
        quiet_count <= quiet_count + 8'd1;
      end
    end

  // read data, one reg_clk after the address
  always_ff @(posedge reg_clk or negedge reg_rst_n)
    if (!reg_rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_CTRL:       reg_rdata <= {5'd0, ctrl};
        ADDR_FFE:        reg_rdata <= {3'd0, ffe};
        ADDR_DCC:        reg_rdata <= dcc;
        ADDR_STATUS:     reg_rdata <= {2'd0, status_sync[5:1], clk_alive};
        ADDR_DCC_RESULT: reg_rdata <= result_sync;
        default:         reg_rdata <= '0;
      endcase

endmodule
