// ---------------------------------------------------------------------------
// cal_tb.sv : calibration against a behavioural comparator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_tb;
  import gert_pkg::*;

  // -------------------------------------------------------------------------
  // Case
  // -------------------------------------------------------------------------
  // +pu=N   pull-up node above 3vdd/4 when pcode > N
  // +pd=N   pull-down midpoint above vdd/2 when ncode < N
  // +fault= none, noise, alternate, equal, late_invert or hang
  typedef enum int {NONE, NOISE, ALTERNATE, EQUAL, LATE_INVERT, HANG} fault_t;

  int     pu_target = 50;
  int     pd_target = 60;
  int     seed      = 1;
  string  fault_name = "none";
  fault_t fault      = NONE;

  logic        clk1;
  logic        clk2;
  logic        por_n;
  logic [4:0]  reg_addr = ADDR_STATUS;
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

  gert_logic dut (
    .clk1, .clk2, .por_n,
    .reg_we       (1'b0),
    .reg_addr,
    .reg_wdata    (16'h0000),
    .reg_rdata,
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

  int decisions = 0;

  function automatic logic ideal(input logic on_pull_down, input int pcode_now, input int ncode_now);
    return on_pull_down ? (ncode_now < pd_target) : (pcode_now > pu_target);
  endfunction

  function automatic logic near(input logic on_pull_down, input int pcode_now, input int ncode_now);
    return on_pull_down ? (ncode_now == pd_target || ncode_now == pd_target - 1)
                        : (pcode_now == pu_target || pcode_now == pu_target + 1);
  endfunction

  always @(posedge cmp_clk) begin
    logic decision;

    decision = ideal(rep_sel, rep_pcode, rep_ncode);
    case (fault)
      NOISE:       if (near(rep_sel, rep_pcode, rep_ncode)) decision = 1'($urandom % 2);
      ALTERNATE:   decision = 1'(decisions % 2);
      LATE_INVERT: if (decisions >= 7) decision = !decision;
      default: ;
    endcase
    decisions = decisions + 1;

    cmp_q  <= #0.05 decision;
    cmp_qb <= #0.05 (fault == EQUAL) ? decision : !decision;
  end

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------
  initial begin
    void'($value$plusargs("pu=%d", pu_target));
    void'($value$plusargs("pd=%d", pd_target));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("fault=%s", fault_name));
    if      (fault_name == "none")        fault = NONE;
    else if (fault_name == "noise")       fault = NOISE;
    else if (fault_name == "alternate")   fault = ALTERNATE;
    else if (fault_name == "equal")       fault = EQUAL;
    else if (fault_name == "late_invert") fault = LATE_INVERT;
    else if (fault_name == "hang")        fault = HANG;
    else $fatal(1, "unknown fault %s", fault_name);
    void'($urandom(seed));

    cmp_q  = 1'b0;
    cmp_qb = 1'b1;
    por_n  = 1'bx;
    #1 por_n = 1'b0;
    if (fault == HANG) force dut.zcal_done = 1'b0;
    #4 por_n = 1'b1;

    fork
      wait (cal_done);
      #5000;
    join_any
    repeat (40) @(posedge clk1);

    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("pcode = %0d", pcode);
    $display("ncode = %0d", ncode);
    $display("group_active = %0d", group_active);
    $display("fail_state = %0d", reg_rdata[STATUS_FAIL_STATE +: 3]);
    $display("cause = %0d", reg_rdata[STATUS_CAUSE +: 3]);
    $display("decisions = %0d", decisions);
    $display("time_ns = %0d", $rtoi($realtime));
    $finish;
  end

endmodule
