// ---------------------------------------------------------------------------
// gert_pkg.sv : register map, codes and counts of the logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

package gert_pkg;

  // -------------------------------------------------------------------------
  // Register map
  // -------------------------------------------------------------------------
  localparam logic [4:0] ADDR_CTRL           = 5'h00;
  localparam logic [4:0] ADDR_MODE           = 5'h01;
  localparam logic [4:0] ADDR_FFE            = 5'h02;
  localparam logic [4:0] ADDR_RELEASE        = 5'h03;
  localparam logic [4:0] ADDR_IBAL           = 5'h04;
  localparam logic [4:0] ADDR_PCODE          = 5'h05;
  localparam logic [4:0] ADDR_NCODE          = 5'h06;
  localparam logic [4:0] ADDR_PCODE_OVERRIDE = 5'h07;
  localparam logic [4:0] ADDR_NCODE_OVERRIDE = 5'h08;
  localparam logic [4:0] ADDR_STATUS         = 5'h09;
  localparam logic [4:0] ADDR_IBAL_TABLE     = 5'h10;   // entry k at 0x10 + k, k = 0 to 8

  // CTRL bits
  localparam int CTRL_CAL_START = 0;
  localparam int CTRL_OVERRIDE  = 1;

  // STATUS fields
  localparam int STATUS_CAL_DONE   = 0;
  localparam int STATUS_CAL_FAIL   = 1;
  localparam int STATUS_STATE      = 2;    // [4:2]
  localparam int STATUS_FAIL_STATE = 5;    // [7:5]
  localparam int STATUS_CAUSE      = 8;    // [10:8]

  // -------------------------------------------------------------------------
  // Codes and reset values
  // -------------------------------------------------------------------------
  localparam int         FFE_CODE_MAX  = 8;
  localparam logic [6:0] DEFAULT_PCODE = 7'd52;      // tt balance code, 50.12 ohm
  localparam logic [6:0] DEFAULT_NCODE = 7'd46;      // tt balance code, 50.13 ohm
  localparam logic [7:0] RELEASE_RESET = 8'hE4;      // groups 0 to 3 at codes 0 to 3
  localparam logic [11:0] IBAL_RESET   = 12'h000;    // every table entry, balancer off

  typedef enum logic [1:0] {
    MODE_MISSION = 2'd0,
    MODE_PRBS7   = 2'd1,
    MODE_PRBS31  = 2'd2,
    MODE_IDLE    = 2'd3
  } mode_t;

  // -------------------------------------------------------------------------
  // Sequencer states and failure causes
  // -------------------------------------------------------------------------
  typedef enum logic [2:0] {
    SEQ_POWER_WAIT = 3'd0,
    SEQ_CAL_PU     = 3'd1,
    SEQ_CAL_PD     = 3'd2,
    SEQ_LOAD       = 3'd3,
    SEQ_RELEASE    = 3'd4,
    SEQ_MISSION    = 3'd5,
    SEQ_PARK       = 3'd6,
    SEQ_IDLE       = 3'd7
  } seq_state_t;

  typedef enum logic [2:0] {
    CAUSE_NONE             = 3'd0,
    CAUSE_DECISION_TIMEOUT = 3'd1,   // q equal to qb for too long
    CAUSE_NO_FLIP          = 3'd2,   // end readings agree
    CAUSE_WRONG_FLIP       = 3'd3,   // end readings flip the wrong way
    CAUSE_UNSTEADY         = 3'd4,   // the two reads at one end differ
    CAUSE_CAL_TIMEOUT      = 3'd5    // a side did not finish in time
  } cause_t;

  // -------------------------------------------------------------------------
  // Counts in clk1 cycles
  // -------------------------------------------------------------------------
  localparam int POWER_WAIT_CYCLES       = 32;
  localparam int SETTLE_CYCLES           = 8;
  localparam int CLOCK_HIGH_CYCLES       = 4;
  localparam int DECISION_TIMEOUT_CYCLES = 32;
  localparam int GROUP_GAP_CYCLES        = 4;
  localparam int END_CHECK_DISTANCE      = 3;
  localparam int DECISIONS_PER_SIDE      = 11;     // 7 search, 2 below, 2 above

  // A side's time-out is twice its slowest search, so only a hung search reaches it.
  localparam int CAL_TIMEOUT_CYCLES =
    2 * DECISIONS_PER_SIDE * (SETTLE_CYCLES + DECISION_TIMEOUT_CYCLES + 2);

endpackage
