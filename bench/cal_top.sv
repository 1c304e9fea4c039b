// ---------------------------------------------------------------------------
// cal_top.sv : zcal and seq for the calibration co-simulation
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps ports by position, and the two simulators order them
// differently, so the module has one input vector and one output vector.
// ivlng hung at time 0 with an earlier 32-bit output vector, so it is kept
// short: selb is made in the deck, and once the codes are loaded the replica
// lines carry the loaded codes, which are the defaults after a failure.
module cal_top
  import gert_pkg::*;
(
  input  logic [3:0]  in,
  output logic [18:0] out
);

  logic       clk;
  logic       por_n;
  logic       cmp_q;
  logic       cmp_qb;

  logic       zcal_start;
  logic       zcal_side;
  logic       zcal_done;
  cause_t     zcal_cause;
  logic       cmp_clk;
  logic       rep_sel;
  logic [6:0] rep_pcode;
  logic [6:0] rep_ncode;
  logic [6:0] load_pcode;
  logic [6:0] load_ncode;
  logic [6:0] pcode;
  logic [6:0] ncode;
  logic       cal_done;
  logic       cal_fail;
  logic       cal_active;
  mode_t      mode;

  assign {clk, por_n, cmp_q, cmp_qb} = in;

  // ---- reset release --------------------------------------------------
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      reset_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign rst_n = reset_sync[1];

  // ---- search ---------------------------------------------------------
  zcal u_zcal (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (zcal_start),
    .side      (zcal_side),
    .done      (zcal_done),
    .cause     (zcal_cause),
    .cmp_clk   (cmp_clk),
    .rep_sel   (rep_sel),
    .rep_pcode (rep_pcode),
    .rep_ncode (rep_ncode),
    .cmp_q     (cmp_q),
    .cmp_qb    (cmp_qb)
  );

  // ---- sequence -------------------------------------------------------
  // Idle mode parks the sequencer after the code load.
  assign mode = MODE_IDLE;

  seq u_seq (
    .clk          (clk),
    .rst_n        (rst_n),
    .mode         (mode),
    .cal_start    (1'b0),
    .zcal_start   (zcal_start),
    .zcal_side    (zcal_side),
    .zcal_done    (zcal_done),
    .zcal_cause   (zcal_cause),
    .zcal_pcode   (rep_pcode),
    .zcal_ncode   (rep_ncode),
    .code_load    (),
    .load_pcode   (load_pcode),
    .load_ncode   (load_ncode),
    .driver_idle  (),
    .group_active (),
    .state        (),
    .fail_state   (),
    .fail_cause   (),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .cal_active   (cal_active)
  );

  // ---- outputs, MSB first ---------------------------------------------
  // The bench stops on done, so done is sent four cycles after the load to
  // let the code lines settle first.
  logic [3:0] done_delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_delay <= '0;
    end else begin
      done_delay <= {done_delay[2:0], cal_done};
    end
  end

  assign pcode = cal_done ? load_pcode : rep_pcode;
  assign ncode = cal_done ? load_ncode : rep_ncode;
  assign out   = {cal_active, cmp_clk, rep_sel, ~pcode, ncode, done_delay[3], cal_fail};

endmodule
