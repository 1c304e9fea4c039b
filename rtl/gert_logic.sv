// ---------------------------------------------------------------------------
// gert_logic.sv : logic of the GERT transmitter slice
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gert_logic
  import gert_pkg::*;
(
  input  logic        clk1,
  input  logic        clk2,
  input  logic        por_n,

  // register bus
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // data
  input  logic [15:0] word,
  output logic [7:0]  d8,

  // driver codes
  output logic [7:0]  ffe_sel,
  output logic [6:0]  pcode,
  output logic [6:0]  ncode,
  output logic [7:0]  release_code,
  output logic [11:0] ibal_code,
  output logic [3:0]  group_active,

  // replica and comparator
  output logic        cmp_clk,
  output logic        rep_sel,
  output logic [6:0]  rep_pcode,
  output logic [6:0]  rep_ncode,
  input  logic        cmp_q,
  input  logic        cmp_qb,

  output logic        cal_done,
  output logic        cal_fail,
  output logic        cal_active
);

  // -------------------------------------------------------------------------
  // Reset
  // -------------------------------------------------------------------------
  // The clk1 flops share rst_n, released on the second rising clk1 edge after
  // por_n goes high.
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk1 or negedge por_n) begin
    if (!por_n) begin
      reset_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign rst_n = reset_sync[1];

  // ser16to8's clk2 flops have a reset of their own, rst2_n, released on a
  // rising clk2 edge. rst_n changes just after a rising clk1 edge, and clk1
  // comes out of the divider 27.5 ps (ff_cold) to 51.2 ps (ss_hot) behind the
  // rising clk2 edge that makes it (bench/clocks_tb.sp, ck2_clk1_ps). Into a
  // falling-edge clk2 flop, rst_n would have half a clk2 period less that
  // delay and the clk1 tree, too little at the slow corner
  // (doc/notes/flow-clk1-latency.md). Into these rising-edge flops it has a
  // whole clk2 period less that delay, and rst2_n then has a whole clk2
  // period to every clk2 flop it releases. rst2_n asserts at once with rst_n.
  logic [1:0] reset2_sync;
  logic       rst2_n;

  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) begin
      reset2_sync <= '0;
    end else begin
      reset2_sync <= {reset2_sync[0], 1'b1};
    end
  end

  assign rst2_n = reset2_sync[1];

  // -------------------------------------------------------------------------
  // Registers and sequencer
  // -------------------------------------------------------------------------
  mode_t      mode;
  logic       cal_start;
  logic       driver_idle;
  logic       code_load;
  logic [6:0] load_pcode;
  logic [6:0] load_ncode;
  seq_state_t state;
  seq_state_t fail_state;
  cause_t     fail_cause;
  logic       zcal_start;
  logic       zcal_side;
  logic       zcal_done;
  cause_t     zcal_cause;

  regs u_regs (
    .clk          (clk1),
    .rst_n        (rst_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .mode         (mode),
    .cal_start    (cal_start),
    .driver_idle  (driver_idle),
    .code_load    (code_load),
    .load_pcode   (load_pcode),
    .load_ncode   (load_ncode),
    .state        (state),
    .fail_state   (fail_state),
    .fail_cause   (fail_cause),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .ffe_sel      (ffe_sel),
    .release_code (release_code),
    .ibal_code    (ibal_code),
    .pcode        (pcode),
    .ncode        (ncode)
  );

  seq u_seq (
    .clk          (clk1),
    .rst_n        (rst_n),
    .mode         (mode),
    .cal_start    (cal_start),
    .zcal_start   (zcal_start),
    .zcal_side    (zcal_side),
    .zcal_done    (zcal_done),
    .zcal_cause   (zcal_cause),
    .zcal_pcode   (rep_pcode),
    .zcal_ncode   (rep_ncode),
    .code_load    (code_load),
    .load_pcode   (load_pcode),
    .load_ncode   (load_ncode),
    .driver_idle  (driver_idle),
    .group_active (group_active),
    .state        (state),
    .fail_state   (fail_state),
    .fail_cause   (fail_cause),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .cal_active   (cal_active)
  );

  // -------------------------------------------------------------------------
  // Calibration
  // -------------------------------------------------------------------------
  zcal u_zcal (
    .clk          (clk1),
    .rst_n        (rst_n),
    .start        (zcal_start),
    .side         (zcal_side),
    .done         (zcal_done),
    .cause        (zcal_cause),
    .cmp_clk      (cmp_clk),
    .rep_sel      (rep_sel),
    .rep_pcode    (rep_pcode),
    .rep_ncode    (rep_ncode),
    .cmp_q        (cmp_q),
    .cmp_qb       (cmp_qb)
  );

  // -------------------------------------------------------------------------
  // Data path
  // -------------------------------------------------------------------------
  logic [15:0] prbs7_word;
  logic [15:0] prbs31_word;
  logic [15:0] word_out;

  prbs #(.LENGTH(7), .TAP(6)) u_prbs7 (
    .clk          (clk1),
    .rst_n        (rst_n),
    .enable       (mode == MODE_PRBS7),
    .word         (prbs7_word)
  );

  prbs #(.LENGTH(31), .TAP(28)) u_prbs31 (
    .clk          (clk1),
    .rst_n        (rst_n),
    .enable       (mode == MODE_PRBS31),
    .word         (prbs31_word)
  );

  always_ff @(posedge clk1 or negedge rst_n) begin
    if (!rst_n) begin
      word_out <= '0;
    end else begin
      case (mode)
        MODE_MISSION: word_out <= word;
        MODE_PRBS7:   word_out <= prbs7_word;
        MODE_PRBS31:  word_out <= prbs31_word;
        MODE_IDLE:    word_out <= '0;
      endcase
    end
  end

  ser16to8 u_ser16to8 (
    .clk2         (clk2),
    .clk1         (clk1),
    .rst_n        (rst2_n),
    .word         (word_out),
    .d8           (d8)
  );

endmodule
