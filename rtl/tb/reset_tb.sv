// ---------------------------------------------------------------------------
// reset_tb.sv : unknown outputs and word order after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;
  import gert_pkg::*;

  // -------------------------------------------------------------------------
  // Timing
  // -------------------------------------------------------------------------
  localparam real RESET_ON     = 1.0;       // ns, por_n low
  localparam real RESET_OFF    = 10.0;      // ns, por_n high
  localparam real CLOCKS_ON    = 11.0;      // ns, first clk2 edge half a period later
  localparam real DIVIDER      = 0.02;      // ns, clk2 edge to clk1 edge
  localparam real COMPARATOR   = 0.05;      // ns, cmp_clk edge to q
  localparam real ORDER_START  = 40.0;      // ns, word order checked from here
  localparam real RUN_END      = 800.0;     // ns
  localparam int  OUTPUT_BITS  = 89;

  logic por_n;

  initial begin
    por_n = 1'bx;
    #(RESET_ON)  por_n = 1'b0;
    #(RESET_OFF - RESET_ON) por_n = 1'b1;
  end

  // -------------------------------------------------------------------------
  // One slice for each divider phase
  // -------------------------------------------------------------------------
  // Phase 0 holds clk1 low until the clocks start, so the first rising clk2
  // edge raises it. Phase 1 holds clk1 high, so the first edge lowers it.
  for (genvar phase = 0; phase < 2; phase++) begin : slice
    logic        clk1;
    logic        clk2;
    logic [4:0]  reg_addr;
    logic [15:0] reg_rdata;
    logic [15:0] word;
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
    logic        cal_active;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen;
    logic [6:0]             word_count;
    logic [7:0]             last_byte;
    int                     order_errors;

    gert_logic dut (
      .clk1, .clk2, .por_n,
      .reg_we       (1'b0),
      .reg_addr,
      .reg_wdata    (16'h0000),
      .reg_rdata,
      .word, .d8, .ffe_sel, .pcode, .ncode, .release_code, .ibal_code, .group_active,
      .cmp_clk, .rep_sel, .rep_pcode, .rep_ncode, .cmp_q, .cmp_qb,
      .cal_done, .cal_fail, .cal_active
    );

    assign outputs = {reg_rdata, d8, ffe_sel, pcode, ncode, release_code, ibal_code,
                      group_active, cmp_clk, rep_sel, rep_pcode, rep_ncode, cal_done, cal_fail,
                      cal_active};

    // clocks held, then clk1 divided from clk2
    initial begin
      clk2 = 1'b0;
      clk1 = 1'(phase);
      #(CLOCKS_ON);
      forever #0.25 clk2 = ~clk2;
    end

    always @(posedge clk2) clk1 <= #(DIVIDER) ~clk1;

    // counting bytes: word k carries bytes 2k and 2k + 1
    initial word_count = '0;
    always @(posedge clk1) word_count <= word_count + 1'b1;
    assign word = {word_count, 1'b1, word_count, 1'b0};

    // every register read back in turn
    assign reg_addr = word_count[4:0];

    // comparator with the pull-up target between codes 50 and 51 and the
    // pull-down target between codes 59 and 60
    initial begin
      cmp_q  = 1'b0;
      cmp_qb = 1'b1;
    end

    always @(posedge cmp_clk) begin
      cmp_q  <= #(COMPARATOR) rep_sel ? (rep_ncode < 7'd60) : (rep_pcode > 7'd50);
      cmp_qb <= #(COMPARATOR) rep_sel ? (rep_ncode >= 7'd60) : (rep_pcode <= 7'd50);
    end

    // unknown output bits, sampled between edges from the release of por_n
    initial begin
      unknown_seen = '0;
      #(RESET_OFF + 0.125);
      forever begin
        for (int i = 0; i < OUTPUT_BITS; i++) begin
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
            unknown_seen[i] = 1'b1;
          end
        end
        #0.25;
      end
    end

    // each byte one above the last
    initial begin
      order_errors = 0;
      last_byte    = '0;
      #(ORDER_START);
      @(negedge clk2);
      last_byte = d8;
      forever begin
        @(negedge clk2);
        if (d8 !== last_byte + 8'd1) begin
          order_errors++;
        end
        last_byte = d8;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Report
  // -------------------------------------------------------------------------
  initial begin
    #(RUN_END);
    $display("phase 0: unknown %0d (%h), order errors %0d, cal_done %b, cal_fail %b, pcode %0d, ncode %0d",
             $countones(slice[0].unknown_seen), slice[0].unknown_seen, slice[0].order_errors,
             slice[0].cal_done, slice[0].cal_fail, slice[0].pcode, slice[0].ncode);
    $display("phase 1: unknown %0d (%h), order errors %0d, cal_done %b, cal_fail %b, pcode %0d, ncode %0d",
             $countones(slice[1].unknown_seen), slice[1].unknown_seen, slice[1].order_errors,
             slice[1].cal_done, slice[1].cal_fail, slice[1].pcode, slice[1].ncode);
    $display("unknown_outputs = %0d",
             $countones(slice[0].unknown_seen) + $countones(slice[1].unknown_seen));
    $display("word_order_errors = %0d", slice[0].order_errors + slice[1].order_errors);
    $finish;
  end

endmodule
