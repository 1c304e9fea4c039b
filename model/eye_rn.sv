// ---------------------------------------------------------------------------
// eye_rn.sv : far-end eye height, width and phase
// ---------------------------------------------------------------------------
module eye_rn
  import rn_pkg::*;
#(
  parameter int COUNT = 254
) (
  input  logic bit_clk,
  input  logic start,
  input  logic data,
  input  real  far [PHASES],
  input  int   cursor,
  input  int   stable_slots,
  input  int   settle_slots,
  output logic busy,
  output logic done,
  output real  height_v,
  output real  width_ui,
  output real  phase_ui
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int  SLOTS   = COUNT + TAPS + 2;
  localparam int  OFFSETS = 2 * PHASES;     // half a UI before to half past the cursor UI
  localparam real FLAT    = 1.0e-6;         // V, equal openings

  real  wave [SLOTS][PHASES];
  logic sent [SLOTS];
  int   slot;
  int   latency;

  // -------------------------------------------------------------------------
  // Eye over the recorded slots
  // -------------------------------------------------------------------------
  // Bit b was launched in slot b, and its samples lie at grid point
  // (b + latency) * 32 + offset.
  real opening [OFFSETS];
  bit  right   [OFFSETS];

  task automatic measure();
    int ones = 0;
    int peak = 0;
    int low, high, best;

    for (int b = 0; b < COUNT; b++) ones += sent[b];
    assert (ones > 0 && ones < COUNT) else $error("eye_rn: compared bits need ones and zeros");

    for (int o = 0; o < OFFSETS; o++) begin
      real lowest_one   =  1.0e30;
      real highest_zero = -1.0e30;
      right[o] = 1;
      for (int b = 0; b < COUNT; b++) begin
        int  point = (b + latency) * PHASES + o - PHASES / 2;
        real v     = wave[point / PHASES][point % PHASES];
        if (sent[b]) begin
          if (v < lowest_one) lowest_one = v;
          if (!(v > 0.0)) right[o] = 0;
        end else begin
          if (v > highest_zero) highest_zero = v;
          if (v > 0.0) right[o] = 0;
        end
      end
      opening[o] = lowest_one - highest_zero;
      if (opening[o] > opening[peak]) peak = o;
    end

    // middle of a flat top
    low = peak;
    high = peak;
    while (low > 0 && opening[low - 1] >= opening[peak] - FLAT) low--;
    while (high < OFFSETS - 1 && opening[high + 1] >= opening[peak] - FLAT) high++;
    best = (low + high) / 2;

    height_v = opening[best];
    phase_ui = real'(best - PHASES / 2) / PHASES;
    width_ui = 0.0;
    if (right[best]) begin
      low = best;
      high = best;
      while (low > 0 && right[low - 1]) low--;
      while (high < OFFSETS - 1 && right[high + 1]) high++;
      width_ui = real'(high - low + 1) / PHASES;
    end
  endtask

  // -------------------------------------------------------------------------
  // Recording
  // -------------------------------------------------------------------------
  always @(posedge bit_clk) begin
    if (start && !busy) begin
      assert (stable_slots >= settle_slots)
        else $error("eye_rn: started %0d slots after a change, %0d needed",
                    stable_slots, settle_slots);
      assert (cursor >= 1 && cursor < TAPS)
        else $error("eye_rn: cursor %0d outside the pulse", cursor);
      busy    <= 1;
      done    <= 0;
      slot    <= 0;
      latency <= cursor;
    end else if (busy) begin
      assert (stable_slots >= settle_slots)
        else $error("eye_rn: the driver setting changed while the eye was recorded");
      wave[slot] = far;
      sent[slot] = data;
      if (slot == COUNT + latency) begin
        measure();
        busy <= 0;
        done <= 1;
      end
      slot <= slot + 1;
    end
  end

endmodule
