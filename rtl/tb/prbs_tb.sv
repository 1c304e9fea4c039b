// ---------------------------------------------------------------------------
// prbs_tb.sv : PRBS7 and PRBS31 bytes on d8 for comparison
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module prbs_tb;
  import gert_pkg::*;

  localparam int BYTES = 300;

  logic        clk1;
  logic        clk2;
  logic        por_n     = 1'b1;
  logic        reg_we    = 1'b0;
  logic [4:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [7:0]  d8;
  logic [7:0]  ffe_sel;
  logic [6:0]  pcode;
  logic [6:0]  ncode;
  logic [7:0]  release_code;
  logic [11:0] ibal_code;
  logic [3:0]  group_active;
  logic        cmp_clk;
  logic        rep_sel;
  logic [6:0]  rep_pcode;
  logic [6:0]  rep_ncode;
  logic        cal_done;
  logic        cal_fail;

  gert_logic dut (
    .clk1, .clk2, .por_n,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .word         (16'h0000),
    .d8, .ffe_sel, .pcode, .ncode, .release_code, .ibal_code, .group_active,
    .cmp_clk, .rep_sel, .rep_pcode, .rep_ncode,
    .cmp_q        (1'b0),
    .cmp_qb       (1'b1),
    .cal_done, .cal_fail,
    .cal_active   ()
  );

  // clocks, clk1 divided from clk2
  initial begin
    clk1 = 1'b0;
    clk2 = 1'b0;
    forever #0.25 clk2 = ~clk2;
  end

  always @(posedge clk2) clk1 <= ~clk1;

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk1);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk1);
    reg_we    = 1'b0;
  endtask

  task automatic log_bytes(input string name);
    for (int i = 0; i < BYTES; i++) begin
      @(negedge clk2);
      $display("%s %02x", name, d8);
    end
  endtask

  initial begin
    #1 por_n = 1'b0;
    #4 por_n = 1'b1;
    repeat (8) @(posedge clk1);

    write_register(ADDR_MODE, 16'(MODE_PRBS7));
    log_bytes("prbs7");
    write_register(ADDR_MODE, 16'(MODE_MISSION));
    repeat (4) @(posedge clk1);
    write_register(ADDR_MODE, 16'(MODE_PRBS31));
    log_bytes("prbs31");
    $finish;
  end

endmodule
