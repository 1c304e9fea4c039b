// ---------------------------------------------------------------------------
// regs_tb.sv : registers, code freeze and group sequencing
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module regs_tb;
  import gert_pkg::*;

  logic        clk1;
  logic        clk2;
  logic        por_n;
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
  logic        cmp_q;
  logic        cmp_qb;
  logic        cal_done;
  logic        cal_fail;

  int failures = 0;
  int checks   = 0;

  gert_logic dut (
    .clk1, .clk2, .por_n,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .word         (16'h0000),
    .d8, .ffe_sel, .pcode, .ncode, .release_code, .ibal_code, .group_active,
    .cmp_clk, .rep_sel, .rep_pcode, .rep_ncode, .cmp_q, .cmp_qb,
    .cal_done, .cal_fail,
    .cal_active   ()
  );

  // -------------------------------------------------------------------------
  // Clocks and comparator
  // -------------------------------------------------------------------------
  initial begin
    clk1 = 1'b0;
    clk2 = 1'b0;
    forever #0.25 clk2 = ~clk2;
  end

  always @(posedge clk2) clk1 <= #0.02 ~clk1;

  // pull-up target between codes 50 and 51, pull-down between 59 and 60
  initial begin
    cmp_q  = 1'b0;
    cmp_qb = 1'b1;
  end

  always @(posedge cmp_clk) begin
    cmp_q  <= #0.05 rep_sel ? (rep_ncode < 7'd60) : (rep_pcode > 7'd50);
    cmp_qb <= #0.05 rep_sel ? (rep_ncode >= 7'd60) : (rep_pcode <= 7'd50);
  end

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------
  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.2f ns: %s", $realtime, message);
    end
  endtask

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk1);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk1);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge clk1);
    reg_addr = address;
    #0.1 data = reg_rdata;
  endtask

  task automatic expect_register(input logic [4:0] address, input logic [15:0] value,
                                 input string name);
    logic [15:0] data;
    read_register(address, data);
    check(data === value, $sformatf("%s reads %h, expected %h", name, data, value));
  endtask

  function automatic logic [7:0] thermometer(input int code);
    return 8'((1 << code) - 1);
  endfunction

  function automatic logic [11:0] table_entry(input int code);
    return 12'(12'h100 + 12'h011 * code);
  endfunction

  function automatic int ones(input logic [3:0] bits);
    return int'(bits[0]) + int'(bits[1]) + int'(bits[2]) + int'(bits[3]);
  endfunction

  task automatic wait_state(input seq_state_t target, input int cycles);
    logic [15:0] data;
    for (int i = 0; i < cycles; i++) begin
      read_register(ADDR_STATUS, data);
      if (data[STATUS_STATE +: 3] == target) return;
    end
    check(1'b0, $sformatf("state %0d not reached in %0d cycles", target, cycles));
  endtask

  // -------------------------------------------------------------------------
  // Monitors
  // -------------------------------------------------------------------------
  // Codes may change only while every group is idle, and groups change one at
  // a time, at least a gap apart.
  logic [45:0] codes_before;
  logic [3:0]  groups_before;
  int          cycles_since_group = 1000;
  int          group_steps        = 0;

  always @(posedge clk1) begin
    codes_before  <= {ffe_sel, pcode, ncode, release_code, ibal_code};
    groups_before <= group_active;
  end

  always @(negedge clk1) begin
    if (por_n === 1'b1) begin
      if ({ffe_sel, pcode, ncode, release_code, ibal_code} !== codes_before) begin
        check(groups_before == 4'b0000 && group_active == 4'b0000,
              $sformatf("codes changed with groups %b", groups_before));
      end
      cycles_since_group++;
      if (group_active !== groups_before) begin
        group_steps++;
        check(ones(group_active ^ groups_before) == 1,
              $sformatf("groups %b to %b in one step", groups_before, group_active));
        check(cycles_since_group >= GROUP_GAP_CYCLES,
              $sformatf("groups changed %0d cycles apart", cycles_since_group));
        check(group_active == {groups_before[2:0], 1'b1} || group_active == {1'b0, groups_before[3:1]},
              $sformatf("groups %b to %b out of order", groups_before, group_active));
        cycles_since_group = 0;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  initial begin
    logic [15:0] data;

    por_n = 1'bx;
    #1 por_n = 1'b0;
    #4 por_n = 1'b1;
    repeat (4) @(posedge clk1);

    // reset values
    expect_register(ADDR_CTRL,           16'h0000,                "CTRL");
    expect_register(ADDR_MODE,           16'(MODE_MISSION),       "MODE");
    expect_register(ADDR_FFE,            16'h0000,                "FFE");
    expect_register(ADDR_RELEASE,        16'(RELEASE_RESET),      "RELEASE");
    expect_register(ADDR_IBAL,           16'(IBAL_RESET),         "IBAL");
    expect_register(ADDR_PCODE,          16'(DEFAULT_PCODE),      "PCODE");
    expect_register(ADDR_NCODE,          16'(DEFAULT_NCODE),      "NCODE");
    expect_register(ADDR_PCODE_OVERRIDE, 16'(DEFAULT_PCODE),      "PCODE_OVERRIDE");
    expect_register(ADDR_NCODE_OVERRIDE, 16'(DEFAULT_NCODE),      "NCODE_OVERRIDE");
    expect_register(ADDR_STATUS,         16'(SEQ_POWER_WAIT) << STATUS_STATE, "STATUS");
    for (int k = 0; k <= FFE_CODE_MAX; k++) begin
      expect_register(ADDR_IBAL_TABLE + 5'(k), 16'(IBAL_RESET), $sformatf("IBAL_TABLE[%0d]", k));
    end
    expect_register(5'h0A, 16'h0000, "unmapped 0x0A");
    expect_register(5'h19, 16'h0000, "unmapped 0x19");
    expect_register(5'h1F, 16'h0000, "unmapped 0x1F");
    check(ffe_sel == 8'h00 && release_code == RELEASE_RESET && ibal_code == IBAL_RESET
          && pcode == DEFAULT_PCODE && ncode == DEFAULT_NCODE && group_active == 4'b0000,
          "driver codes at reset");

    // ibal table and FFE code, refused codes leave the last one
    for (int k = 0; k <= FFE_CODE_MAX; k++) begin
      write_register(ADDR_IBAL_TABLE + 5'(k), 16'(table_entry(k)));
    end
    for (int k = 0; k <= FFE_CODE_MAX; k++) begin
      expect_register(ADDR_IBAL_TABLE + 5'(k), 16'(table_entry(k)), $sformatf("IBAL_TABLE[%0d]", k));
    end
    write_register(ADDR_FFE, 16'd5);
    expect_register(ADDR_FFE,  16'd5,                "FFE after 5");
    expect_register(ADDR_IBAL, 16'(table_entry(5)), "IBAL after FFE 5");
    write_register(ADDR_FFE, 16'd9);
    expect_register(ADDR_FFE,  16'd5,                "FFE after refused 9");
    write_register(ADDR_FFE, 16'h0010);
    expect_register(ADDR_FFE,  16'd5,                "FFE after refused 0x10");
    expect_register(ADDR_IBAL, 16'(table_entry(5)), "IBAL after refused codes");
    write_register(ADDR_IBAL, 16'h0ABC);
    expect_register(ADDR_IBAL, 16'h0ABC,             "IBAL written");
    write_register(ADDR_FFE, 16'd8);
    expect_register(ADDR_IBAL, 16'(table_entry(8)), "IBAL after FFE 8");
    write_register(ADDR_RELEASE, 16'h00D8);
    @(negedge clk1);
    check(ffe_sel == 8'hFF && ibal_code == table_entry(8) && release_code == 8'hD8,
          "codes reach the idle driver");

    // bring-up
    wait (cal_done === 1'b1);
    check(cal_fail === 1'b0, "calibration passes");
    check(pcode == 7'd50 && ncode == 7'd60, $sformatf("codes %0d and %0d after calibration", pcode, ncode));
    wait_state(SEQ_MISSION, 100);
    check(group_active == 4'b1111, "every group active in mission");
    check(group_steps == 4, $sformatf("%0d group steps to mission", group_steps));

    // codes held while driving
    write_register(ADDR_FFE, 16'd2);
    write_register(ADDR_RELEASE, 16'h001B);
    write_register(ADDR_PCODE_OVERRIDE, 16'd20);
    write_register(ADDR_NCODE_OVERRIDE, 16'd90);
    write_register(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    repeat (20) @(negedge clk1);
    check(ffe_sel == 8'hFF && release_code == 8'hD8 && ibal_code == table_entry(8)
          && pcode == 7'd50 && ncode == 7'd60, "codes held in mission");
    expect_register(ADDR_FFE,  16'd2,                "FFE written in mission");
    expect_register(ADDR_IBAL, 16'(table_entry(2)), "IBAL reloaded in mission");

    // idle takes them
    write_register(ADDR_MODE, 16'(MODE_IDLE));
    wait_state(SEQ_IDLE, 100);
    check(group_steps == 8, $sformatf("%0d group steps to idle", group_steps));
    @(negedge clk1);
    check(ffe_sel == thermometer(2) && release_code == 8'h1B && ibal_code == table_entry(2),
          "codes taken in idle");
    check(pcode == 7'd20 && ncode == 7'd90, "override codes taken in idle");
    expect_register(ADDR_PCODE, 16'd20, "PCODE under override");
    write_register(ADDR_CTRL, 16'h0000);
    @(negedge clk1);
    check(pcode == 7'd50 && ncode == 7'd60, "calibrated codes back without override");

    // restart from idle
    write_register(ADDR_CTRL, 16'(1 << CTRL_CAL_START));
    expect_register(ADDR_CTRL, 16'h0000, "CTRL start bit reads 0");
    wait_state(SEQ_CAL_PU, 10);
    check(cal_done === 1'b0, "cal_done low during a new calibration");
    wait (cal_done === 1'b1);
    wait_state(SEQ_IDLE, 10);

    // restart from mission parks the groups first
    write_register(ADDR_MODE, 16'(MODE_MISSION));
    wait_state(SEQ_MISSION, 100);
    write_register(ADDR_CTRL, 16'(1 << CTRL_CAL_START));
    wait_state(SEQ_CAL_PU, 100);
    check(group_active == 4'b0000, "groups idle during calibration");
    wait_state(SEQ_MISSION, 1000);
    check(cal_done === 1'b1 && cal_fail === 1'b0 && pcode == 7'd50 && ncode == 7'd60,
          "second calibration");
    check(group_steps == 20, $sformatf("%0d group steps in all", group_steps));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("regs_tb: time limit");
    $fatal(1, "time limit");
  end

endmodule
