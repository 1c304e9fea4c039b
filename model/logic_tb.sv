// ---------------------------------------------------------------------------
// logic_tb.sv : self-checking logic bench closed around the model
// ---------------------------------------------------------------------------
module logic_tb;
  import rn_pkg::*;
  import gert_pkg::*;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int  POWER_UP_CYCLES = 4 * CAL_TIMEOUT_CYCLES + 1000;
  localparam int  NOISE_SEEDS     = 16;
  localparam int  WORDS           = 64;
  localparam real BEYOND_V        = 0.05;     // past the far end of the replica curve

  // -------------------------------------------------------------------------
  // Slice and knobs
  // -------------------------------------------------------------------------
  cmp_mode_e   cmp_mode     = CMP_NORMAL;
  real         cmp_offset_v = 0.5e-3;
  real         cmp_noise_v  = 0.0;
  int          cmp_seed     = 1;
  real         shift_pu_v   = 0.0;
  real         shift_pd_v   = 0.0;
  logic [15:0] word         = '0;

  slice_rn u_slice (
    .cmp_mode     (cmp_mode),
    .cmp_offset_v (cmp_offset_v),
    .cmp_noise_v  (cmp_noise_v),
    .cmp_seed     (cmp_seed),
    .shift_pu_v   (shift_pu_v),
    .shift_pd_v   (shift_pd_v),
    .word         (word)
  );

  // -------------------------------------------------------------------------
  // Results
  // -------------------------------------------------------------------------
  int failures = 0;
  bit cal_fail_flagged;

  function automatic void report(string name, bit pass, string detail);
    if (!pass) failures++;
    $display("case %-32s %s  %s", name, pass ? "pass" : "FAIL", detail);
  endfunction

  // -------------------------------------------------------------------------
  // Continuous checks
  // -------------------------------------------------------------------------
  // Groups leave and enter idle one at a time, and no driver code moves
  // while a group drives.
  int          group_steps_bad = 0;
  int          code_moves_bad  = 0;
  logic [3:0]  groups_before   = '0;
  logic [21:0] codes_before    = '0;

  always @(posedge u_slice.clk1) begin
    if (u_slice.por_n) begin
      if ($countones(u_slice.group_active ^ groups_before) > 1) group_steps_bad++;
      if (groups_before != '0 && {u_slice.ffe_sel, u_slice.pcode, u_slice.ncode} != codes_before)
        code_moves_bad++;
    end
    groups_before <= u_slice.group_active;
    codes_before  <= {u_slice.ffe_sel, u_slice.pcode, u_slice.ncode};
  end

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------
  function automatic void defaults();
    cmp_mode     = CMP_NORMAL;
    cmp_offset_v = 0.5e-3;
    cmp_noise_v  = 0.0;
    shift_pu_v   = 0.0;
    shift_pd_v   = 0.0;
  endfunction

  // Fractional code at which the comparator, offsets included, flips: the PU
  // node rises with pcode and the PD midpoint falls with ncode. A crossing
  // outside the range returns -1 or 128.
  function automatic real pu_margin(int pcode);
    return u_slice.u_rep.pu_node(pcode) + shift_pu_v + cmp_offset_v
         + u_slice.u_comp.offset_at(1'b0) - u_slice.u_rep.pu_ref;
  endfunction

  function automatic real pd_margin(int pcode, int ncode);
    return u_slice.u_rep.pd_node(pcode, ncode) + shift_pd_v + cmp_offset_v
         + u_slice.u_comp.offset_at(1'b1) - u_slice.u_rep.pd_ref;
  endfunction

  function automatic real pu_crossing();
    for (int c = 0; c < CODES - 1; c++)
      if (pu_margin(c) <= 0.0 && pu_margin(c + 1) > 0.0)
        return c - pu_margin(c) / (pu_margin(c + 1) - pu_margin(c));
    return (pu_margin(CODES - 1) <= 0.0) ? 128.0 : -1.0;
  endfunction

  function automatic real pd_crossing(int pcode);
    for (int c = 0; c < CODES - 1; c++)
      if (pd_margin(pcode, c) > 0.0 && pd_margin(pcode, c + 1) <= 0.0)
        return c + pd_margin(pcode, c) / (pd_margin(pcode, c) - pd_margin(pcode, c + 1));
    return (pd_margin(pcode, CODES - 1) > 0.0) ? 128.0 : -1.0;
  endfunction

  function automatic real abs_difference(real a, real b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic real distance(int code, real crossing);
    return abs_difference(real'(code), crossing);
  endfunction

  task automatic status(output cause_t cause, output seq_state_t state);
    logic [15:0] value;
    u_slice.read_register(ADDR_STATUS, value);
    cause = cause_t'(value[STATUS_CAUSE +: 3]);
    state = seq_state_t'(value[STATUS_FAIL_STATE +: 3]);
  endtask

  // A flagged part keeps its flag and drives the default codes.
  task automatic expect_flag(string name, cause_t cause_wanted, seq_state_t state_wanted,
                             output bit flagged);
    bit         finished;
    cause_t     cause;
    seq_state_t state;
    u_slice.power_up(POWER_UP_CYCLES, finished);
    repeat (200) @(posedge u_slice.clk1);
    status(cause, state);
    flagged = u_slice.cal_fail;
    report(name, finished && u_slice.cal_fail && cause == cause_wanted && state == state_wanted &&
                 u_slice.pcode == DEFAULT_PCODE && u_slice.ncode == DEFAULT_NCODE,
           $sformatf("cal_fail %0d, cause %s, in %s, pcode %0d, ncode %0d", u_slice.cal_fail,
                     cause.name(), state.name(), u_slice.pcode, u_slice.ncode));
  endtask

  // -------------------------------------------------------------------------
  // Calibration
  // -------------------------------------------------------------------------
  task automatic calibration_converges();
    bit  finished;
    int  decisions_before = u_slice.decisions;
    int  pcode, ncode;
    real pu_ideal, pd_ideal;
    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    pcode    = int'(u_slice.pcode);
    ncode    = int'(u_slice.ncode);
    pu_ideal = pu_crossing();
    pd_ideal = pd_crossing(pcode);
    report("calibration_converges",
           finished && u_slice.cal_done && !u_slice.cal_fail &&
           distance(pcode, pu_ideal) < 1.0 && distance(ncode, pd_ideal) < 1.0 &&
           u_slice.decisions - decisions_before == 2 * DECISIONS_PER_SIDE,
           $sformatf("pcode %0d against %.2f, ncode %0d against %.2f, %0d decisions",
                     pcode, pu_ideal, ncode, pd_ideal, u_slice.decisions - decisions_before));
  endtask

  task automatic calibration_with_noise();
    bit  finished;
    int  pcode, ncode;
    int  flagged = 0;
    real worst   = 0.0;
    defaults();
    cmp_noise_v = 0.2e-3;
    for (int seed = 1; seed <= NOISE_SEEDS; seed++) begin
      cmp_seed = seed;
      u_slice.power_up(POWER_UP_CYCLES, finished);
      if (!finished || u_slice.cal_fail) flagged++;
      pcode = int'(u_slice.pcode);
      ncode = int'(u_slice.ncode);
      if (distance(pcode, pu_crossing()) > worst)       worst = distance(pcode, pu_crossing());
      if (distance(ncode, pd_crossing(pcode)) > worst) worst = distance(ncode, pd_crossing(pcode));
    end
    cmp_seed = 1;
    report("calibration_with_noise", flagged == 0 && worst < 2.0,
           $sformatf("0.2 mV rms, %0d seeds, %0d flagged, worst code %.2f from its crossing",
                     NOISE_SEEDS, flagged, worst));
  endtask

  task automatic target_beyond_range();
    bit pu_flagged, pd_flagged;
    defaults();
    shift_pu_v = u_slice.u_rep.pu_ref - u_slice.u_rep.pu_node(0) + BEYOND_V;
    expect_flag("target_beyond_range_pu", CAUSE_NO_FLIP, SEQ_CAL_PU, pu_flagged);
    defaults();
    shift_pd_v = u_slice.u_rep.pd_ref - u_slice.u_rep.pd_node(CODES - 1, 0) - BEYOND_V;
    expect_flag("target_beyond_range_pd", CAUSE_NO_FLIP, SEQ_CAL_PD, pd_flagged);
    cal_fail_flagged = pu_flagged && pd_flagged;
  endtask

  task automatic comparator_faults();
    bit flagged;
    defaults();
    cmp_mode = CMP_STUCK0;
    expect_flag("comparator_stuck_low", CAUSE_NO_FLIP, SEQ_CAL_PU, flagged);
    cmp_mode = CMP_STUCK1;
    expect_flag("comparator_stuck_high", CAUSE_NO_FLIP, SEQ_CAL_PU, flagged);
    cmp_mode = CMP_ALTERNATE;
    expect_flag("comparator_alternating", CAUSE_UNSTEADY, SEQ_CAL_PU, flagged);
    cmp_mode = CMP_UNDECIDED;
    expect_flag("comparator_undecided", CAUSE_DECISION_TIMEOUT, SEQ_CAL_PU, flagged);
    defaults();
  endtask

  // -------------------------------------------------------------------------
  // Sequencer time-outs
  // -------------------------------------------------------------------------
  // The wait is made to hang by holding zcal's done low from the state on.
  task automatic wait_timeout(string name, seq_state_t hung);
    bit         finished;
    cause_t     cause;
    seq_state_t state;
    int         entered, flagged;
    defaults();
    entered = -1;
    fork
      begin
        @(posedge u_slice.por_n);
        while (u_slice.u_logic.state != hung && !u_slice.cal_done && !u_slice.cal_fail)
          @(posedge u_slice.clk1);
        if (u_slice.u_logic.state == hung) begin
          force u_slice.u_logic.zcal_done = 1'b0;
          entered = int'($realtime / (16.0 * u_slice.ui_ps));
        end
      end
    join_none
    u_slice.power_up(POWER_UP_CYCLES, finished);
    flagged = int'($realtime / (16.0 * u_slice.ui_ps));
    release u_slice.u_logic.zcal_done;
    status(cause, state);
    report(name, finished && entered >= 0 && u_slice.cal_fail && cause == CAUSE_CAL_TIMEOUT &&
                 state == hung &&
                 flagged - entered >= CAL_TIMEOUT_CYCLES - 2 &&
                 flagged - entered <= CAL_TIMEOUT_CYCLES + 4,
           $sformatf("cause %s, in %s, after %0d clk1 cycles", cause.name(), state.name(),
                     flagged - entered));
  endtask

  // -------------------------------------------------------------------------
  // FFE sweep
  // -------------------------------------------------------------------------
  // The sweep's figures must be those of the codes it names, so the best and
  // the worst code are measured again on their own.
  task automatic ffe_sweep();
    bit  finished, ok, again_ok;
    int  best, worst, largest;
    real height_v [FFE_CODES];
    real width_ui [FFE_CODES];
    real phase_ui [FFE_CODES];
    real best_again, worst_again, width, phase;
    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    u_slice.sweep(best, height_v, width_ui, phase_ui, ok);

    largest = 0;
    worst   = 0;
    for (int code = 1; code < FFE_CODES; code++) begin
      if (height_v[code] > height_v[largest]) largest = code;
      if (height_v[code] < height_v[worst])   worst = code;
    end

    u_slice.drive_code(best, MODE_PRBS7, again_ok);
    u_slice.measure_eye(best_again, width, phase);
    u_slice.drive_code(worst, MODE_PRBS7, ok);
    again_ok &= ok;
    u_slice.measure_eye(worst_again, width, phase);

    report("ffe_sweep_picks_largest_eye",
           finished && ok && again_ok && best == largest &&
           height_v[best] - height_v[worst] > 1.0e-3 &&
           abs_difference(best_again, height_v[best]) < 1.0e-9 &&
           abs_difference(worst_again, height_v[worst]) < 1.0e-9,
           $sformatf("code %0d at %.2f mV, code %0d lowest at %.2f mV, again %.2f and %.2f mV",
                     best, height_v[best] * 1.0e3, worst, height_v[worst] * 1.0e3,
                     best_again * 1.0e3, worst_again * 1.0e3));
  endtask

  // -------------------------------------------------------------------------
  // Bit order
  // -------------------------------------------------------------------------
  // Serial bits from the 8:1 must be the words, bit 0 first, at one latency.
  logic serial [$];
  bit   recording = 0;

  always @(posedge u_slice.bit_clk)
    if (recording) serial.push_back(u_slice.data);

  task automatic word_order();
    bit          finished, ok;
    logic [15:0] words [WORDS];
    int          seed = 7;
    int          hits    = 0;
    int          latency = -1;

    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    u_slice.drive_code(0, MODE_MISSION, ok);
    for (int i = 0; i < WORDS; i++) words[i] = 16'($random(seed));

    serial.delete();
    @(negedge u_slice.clk1);
    recording = 1;
    for (int i = 0; i < WORDS; i++) begin
      word = words[i];
      @(negedge u_slice.clk1);
    end
    word = '0;
    repeat (8) @(negedge u_slice.clk1);
    recording = 0;

    for (int shift = 0; shift + 16 * (WORDS - 4) <= serial.size(); shift++) begin
      bit same = 1;
      for (int n = 0; n < 16 * (WORDS - 4); n++)
        if (serial[shift + n] != words[n / 16][n % 16]) begin
          same = 0;
          break;
        end
      if (same) begin
        hits++;
        latency = shift;
      end
    end
    report("word_order", finished && ok && hits == 1,
           $sformatf("%0d words, %0d latencies match, last at %0d UI", WORDS - 4, hits, latency));
  endtask

  // the serial stream of a PRBS mode obeys its recurrence from the first bit
  task automatic prbs_stream(string name, mode_t mode, int long_tap, int short_tap);
    bit finished, ok;
    int wrong = 0;
    int ones  = 0;
    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    u_slice.drive_code(0, mode, ok);
    serial.delete();
    @(negedge u_slice.bit_clk);
    recording = 1;
    repeat (600) @(negedge u_slice.bit_clk);
    recording = 0;
    for (int n = long_tap; n < serial.size(); n++) begin
      if (serial[n] != (serial[n - long_tap] ^ serial[n - short_tap])) wrong++;
      ones += serial[n];
    end
    report(name, finished && ok && wrong == 0 && ones > 100,
           $sformatf("%0d bits, %0d break the recurrence, %0d ones", serial.size(), wrong, ones));
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------
  initial begin
    #1;
    calibration_converges();
    calibration_with_noise();
    target_beyond_range();
    comparator_faults();
    wait_timeout("pu_wait_timeout", SEQ_CAL_PU);
    wait_timeout("pd_wait_timeout", SEQ_CAL_PD);
    ffe_sweep();
    word_order();
    prbs_stream("prbs7_stream", MODE_PRBS7, 7, 6);
    prbs_stream("prbs31_stream", MODE_PRBS31, 31, 28);
    report("groups_leave_idle_one_at_a_time", group_steps_bad == 0,
           $sformatf("%0d steps of more than one group", group_steps_bad));
    report("codes_steady_while_driving", code_moves_bad == 0,
           $sformatf("%0d code changes with a group driving", code_moves_bad));

    $display("failures = %0d", failures);
    $display("cal_fail_flagged = %0d", cal_fail_flagged);
    $finish;
  end

endmodule
