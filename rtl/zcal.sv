// ---------------------------------------------------------------------------
// zcal.sv : replica impedance search against the comparator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module zcal
  import gert_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // sequencer
  input  logic       start,
  input  logic       side,          // 0 pull-up, 1 pull-down
  output logic       done,
  output cause_t     cause,

  // replica and comparator
  output logic       cmp_clk,
  output logic       rep_sel,
  output logic [6:0] rep_pcode,
  output logic [6:0] rep_ncode,
  input  logic       cmp_q,
  input  logic       cmp_qb
);

  // -------------------------------------------------------------------------
  // Search space
  // -------------------------------------------------------------------------
  // The search runs on a level that rises with the comparator output: the
  // pcode itself on the pull-up side and the inverted ncode on the pull-down
  // side. A bit is kept when q is low, so the search ends on the highest level
  // that still reads low. That is the lower pcode (higher impedance) and the
  // higher ncode (lower impedance) of the two codes around the target.

  localparam int COUNT_WIDTH = $clog2(DECISION_TIMEOUT_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST   = COUNT_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] DECIDE_FIRST  = COUNT_WIDTH'(CLOCK_HIGH_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] DECIDE_LAST   = COUNT_WIDTH'(DECISION_TIMEOUT_CYCLES - 1);
  localparam logic [6:0]             DISTANCE      = 7'(END_CHECK_DISTANCE);
  localparam logic [3:0]             LAST_SEARCH   = 4'd6;
  localparam logic [3:0]             LAST_BELOW    = 4'd8;
  localparam logic [3:0]             LAST_DECISION = 4'(DECISIONS_PER_SIDE - 1);

  typedef enum logic [1:0] {
    ZCAL_IDLE,
    ZCAL_SETTLE,
    ZCAL_DECIDE,
    ZCAL_CHECK
  } zcal_state_t;

  zcal_state_t            state;
  logic                   side_q;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0]             step;        // 0 to 6 search, 7 to 10 end check
  logic [6:0]             level;       // search result so far
  logic [3:0]             reads;       // below, below, above, above
  logic [1:0]             q_sync;
  logic [1:0]             qb_sync;

  function automatic logic [6:0] below(input logic [6:0] code);
    return (code < DISTANCE) ? 7'd0 : code - DISTANCE;
  endfunction

  function automatic logic [6:0] above(input logic [6:0] code);
    return (code > 7'd127 - DISTANCE) ? 7'd127 : code + DISTANCE;
  endfunction

  // -------------------------------------------------------------------------
  // Decision
  // -------------------------------------------------------------------------
  logic       q;
  logic       valid;
  logic [6:0] bit_mask;
  logic [6:0] level_taken;
  logic [6:0] probe_next;

  assign q        = q_sync[1];
  assign valid    = q_sync[1] != qb_sync[1];
  assign bit_mask = 7'b100_0000 >> step;

  always_comb begin
    level_taken = level;
    if (step <= LAST_SEARCH && !q) begin
      level_taken = level | bit_mask;
    end

    // next replica level
    if (step < LAST_SEARCH) begin
      probe_next = level_taken | (bit_mask >> 1);
    end else if (step < LAST_BELOW) begin
      probe_next = below(level_taken);
    end else begin
      probe_next = above(level_taken);
    end
  end

  // -------------------------------------------------------------------------
  // Comparator synchroniser
  // -------------------------------------------------------------------------
  // q and qb leave an SR latch that can be slow to settle when the inputs are
  // close, so both pass two flops before they are read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_sync  <= '0;
      qb_sync <= '0;
    end else begin
      q_sync  <= {q_sync[0], cmp_q};
      qb_sync <= {qb_sync[0], cmp_qb};
    end
  end

  // -------------------------------------------------------------------------
  // Search and end check
  // -------------------------------------------------------------------------
  task automatic set_probe(input logic on_pull_down, input logic [6:0] probe);
    if (on_pull_down) begin
      rep_ncode <= ~probe;
    end else begin
      rep_pcode <= probe;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= ZCAL_IDLE;
      side_q    <= 1'b0;
      count     <= '0;
      step      <= '0;
      level     <= '0;
      reads     <= '0;
      done      <= 1'b0;
      cause     <= CAUSE_NONE;
      cmp_clk   <= 1'b0;
      rep_sel   <= 1'b0;
      rep_pcode <= DEFAULT_PCODE;
      rep_ncode <= DEFAULT_NCODE;
    end else begin
      done <= 1'b0;

      if (start) begin
        state   <= ZCAL_SETTLE;
        side_q  <= side;
        rep_sel <= side;
        count   <= '0;
        step    <= '0;
        level   <= '0;
        cmp_clk <= 1'b0;
        set_probe(side, 7'b100_0000);
      end else begin
        case (state)
          ZCAL_SETTLE: begin
            if (count == SETTLE_LAST) begin
              count   <= '0;
              cmp_clk <= 1'b1;
              state   <= ZCAL_DECIDE;
            end else begin
              count <= count + 1'b1;
            end
          end

          ZCAL_DECIDE: begin
            if (count >= DECIDE_FIRST && valid) begin
              cmp_clk <= 1'b0;
              count   <= '0;
              level   <= level_taken;
              if (step > LAST_SEARCH) begin
                reads <= {q, reads[3:1]};
              end
              if (step == LAST_DECISION) begin
                state <= ZCAL_CHECK;
              end else begin
                step  <= step + 1'b1;
                state <= ZCAL_SETTLE;
                set_probe(side_q, probe_next);
              end
            end else if (count == DECIDE_LAST) begin
              cmp_clk <= 1'b0;
              done    <= 1'b1;
              cause   <= CAUSE_DECISION_TIMEOUT;
              state   <= ZCAL_IDLE;
            end else begin
              count <= count + 1'b1;
            end
          end

          // Readings three codes from the result must be low below and high
          // above, and both reads at each end must agree.
          ZCAL_CHECK: begin
            done  <= 1'b1;
            state <= ZCAL_IDLE;
            set_probe(side_q, level);
            if (reads[0] != reads[1] || reads[2] != reads[3]) begin
              cause <= CAUSE_UNSTEADY;
            end else if (reads[0] == reads[2]) begin
              cause <= CAUSE_NO_FLIP;
            end else if (reads[0]) begin
              cause <= CAUSE_WRONG_FLIP;
            end else begin
              cause <= CAUSE_NONE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
