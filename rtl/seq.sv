// ---------------------------------------------------------------------------
// seq.sv : bring-up sequencer, calibration to mission
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq
  import gert_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  mode_t      mode,
  input  logic       cal_start,

  // calibration
  output logic       zcal_start,
  output logic       zcal_side,
  input  logic       zcal_done,
  input  cause_t     zcal_cause,
  input  logic [6:0] zcal_pcode,
  input  logic [6:0] zcal_ncode,

  // code load and driver
  output logic       code_load,
  output logic [6:0] load_pcode,
  output logic [6:0] load_ncode,
  output logic       driver_idle,
  output logic [3:0] group_active,

  // status
  output seq_state_t state,
  output seq_state_t fail_state,
  output cause_t     fail_cause,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       cal_active
);

  localparam int COUNT_WIDTH = $clog2(CAL_TIMEOUT_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] POWER_WAIT_LAST = COUNT_WIDTH'(POWER_WAIT_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] CAL_LAST        = COUNT_WIDTH'(CAL_TIMEOUT_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] GAP_LAST        = COUNT_WIDTH'(GROUP_GAP_CYCLES - 1);

  logic [COUNT_WIDTH-1:0] count;
  logic                   restart;
  logic                   go_idle;

  // -------------------------------------------------------------------------
  // Code load
  // -------------------------------------------------------------------------
  // A failed calibration loads the default codes, and the next good one clears
  // cal_fail and its failure record before its own codes are loaded.
  assign code_load  = (state == SEQ_LOAD) && (count == '0);
  assign load_pcode = cal_fail ? DEFAULT_PCODE : zcal_pcode;
  assign load_ncode = cal_fail ? DEFAULT_NCODE : zcal_ncode;
  assign go_idle    = (mode == MODE_IDLE);

  // Codes freeze as RELEASE begins, a whole gap before the first group leaves
  // idle, and open again only once PARK has idled the last group.
  assign driver_idle = !(state == SEQ_RELEASE || state == SEQ_MISSION || state == SEQ_PARK);

  // -------------------------------------------------------------------------
  // Replica and comparator power
  // -------------------------------------------------------------------------
  // On through the power wait and both searches. A flop, so that the PU to
  // PD state change cannot glitch it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_active <= 1'b1;
    end else begin
      cal_active <= state == SEQ_POWER_WAIT || state == SEQ_CAL_PU || state == SEQ_CAL_PD;
    end
  end

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  task automatic begin_side(input logic on_pull_down, input seq_state_t next);
    zcal_start <= 1'b1;
    zcal_side  <= on_pull_down;
    count      <= '0;
    state      <= next;
  endtask

  task automatic record_failure(input cause_t failure);
    cal_fail <= 1'b1;
    if (!cal_fail) begin
      fail_state <= state;
      fail_cause <= failure;
    end
    count <= '0;
    state <= SEQ_LOAD;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SEQ_POWER_WAIT;
      count        <= '0;
      restart      <= 1'b0;
      zcal_start   <= 1'b0;
      zcal_side    <= 1'b0;
      group_active <= '0;
      fail_state   <= SEQ_POWER_WAIT;
      fail_cause   <= CAUSE_NONE;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      zcal_start <= 1'b0;
      if (cal_start) begin
        restart <= 1'b1;
      end

      case (state)
        SEQ_POWER_WAIT: begin
          if (count == POWER_WAIT_LAST) begin
            begin_side(1'b0, SEQ_CAL_PU);
          end else begin
            count <= count + 1'b1;
          end
        end

        SEQ_CAL_PU: begin
          if (zcal_done && zcal_cause == CAUSE_NONE) begin
            begin_side(1'b1, SEQ_CAL_PD);
          end else if (zcal_done) begin
            record_failure(zcal_cause);
          end else if (count == CAL_LAST) begin
            record_failure(CAUSE_CAL_TIMEOUT);
          end else begin
            count <= count + 1'b1;
          end
        end

        SEQ_CAL_PD: begin
          if (zcal_done && zcal_cause == CAUSE_NONE) begin
            cal_fail   <= 1'b0;
            fail_state <= SEQ_POWER_WAIT;
            fail_cause <= CAUSE_NONE;
            count      <= '0;
            state      <= SEQ_LOAD;
          end else if (zcal_done) begin
            record_failure(zcal_cause);
          end else if (count == CAL_LAST) begin
            record_failure(CAUSE_CAL_TIMEOUT);
          end else begin
            count <= count + 1'b1;
          end
        end

        // The codes reach the driver on the second cycle, while it is still idle.
        SEQ_LOAD: begin
          if (count == '0) begin
            count <= count + 1'b1;
          end else begin
            cal_done <= 1'b1;
            count    <= '0;
            if (go_idle) begin
              state <= SEQ_IDLE;
            end else begin
              state <= SEQ_RELEASE;
            end
          end
        end

        // groups leave idle one at a time
        SEQ_RELEASE: begin
          if (count == GAP_LAST) begin
            count        <= '0;
            group_active <= {group_active[2:0], 1'b1};
            if (group_active[2]) begin
              state <= SEQ_MISSION;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        SEQ_MISSION: begin
          if (restart || go_idle) begin
            count <= '0;
            state <= SEQ_PARK;
          end
        end

        // groups return to idle one at a time, the last one a gap before the exit
        SEQ_PARK: begin
          if (count == GAP_LAST) begin
            count        <= '0;
            group_active <= {1'b0, group_active[3:1]};
            if (group_active == '0) begin
              state <= SEQ_IDLE;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        SEQ_IDLE: begin
          if (restart) begin
            restart  <= 1'b0;
            cal_done <= 1'b0;
            begin_side(1'b0, SEQ_CAL_PU);
          end else if (!go_idle) begin
            count <= '0;
            state <= SEQ_RELEASE;
          end
        end
      endcase
    end
  end

endmodule
