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
  // comparator offset: three times the comp_offset row's 1.0 mV sigma, as the model bench
  localparam real CMP_OFFSET_V    = 3.0e-3;

  // -------------------------------------------------------------------------
  // Slice and knobs
  // -------------------------------------------------------------------------
  cmp_mode_e   cmp_mode     = CMP_NORMAL;
  real         cmp_offset_v = CMP_OFFSET_V;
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
  // Groups leave and enter idle one at a time, and none of the five driver
  // code buses moves while a group drives: a change between two falls of
  // clk1 counts unless every group was idle at both. The buses move on the
  // rising edge, so the falling edge reads them settled. While the bench
  // drives the model itself (ref_run, below) the logic is cut off and not
  // judged.
  localparam int CODE_BITS = 42;

  int                   group_steps_bad = 0;
  int                   code_moves_bad  = 0;
  logic [3:0]           groups_before   = '0;
  logic [CODE_BITS-1:0] codes_before    = '0;
  logic                 judged_before   = 0;
  logic                 ref_run         = 0;
  logic [CODE_BITS-1:0] codes_now;

  assign codes_now = {u_slice.ffe_sel, u_slice.pcode, u_slice.ncode, u_slice.release_code,
                      u_slice.ibal_code};

  always @(negedge u_slice.clk1) begin
    if (u_slice.por_n && !ref_run && judged_before) begin
      if ($countones(u_slice.group_active ^ groups_before) > 1) group_steps_bad++;
      if (codes_now != codes_before && (groups_before != '0 || u_slice.group_active != '0))
        code_moves_bad++;
    end
    groups_before = u_slice.group_active;
    codes_before  = codes_now;
    judged_before = u_slice.por_n && !ref_run;
  end

  // -------------------------------------------------------------------------
  // Reference eyes
  // -------------------------------------------------------------------------
  // The bench drives the model's driver itself, with the logic cut off by
  // force: its own PRBS7 (x^7 + x^6 + 1, the recurrence prbs7_stream checks),
  // its own thermometer FFE code, the given impedance codes and every group
  // on. The data moves on the falling bit clock, as in model_tb's lane mode,
  // so that each bit reaches the channel and the eye in the same slot as the
  // serialiser's. Neither the registers, the sequencer nor the sweep take
  // part.
  localparam real TIE_V   = 1.0e-6;           // eyes this close count as equal, as in eye_rn
  localparam real AGREE_V = 1.0e-6;           // sweep against reference, same code

  logic [6:0] ref_bits  = '1;                 // bit n-1 in [0], bit n-7 in [6]
  logic       ref_data  = 0;
  logic [7:0] ref_ffe   = '0;
  logic [6:0] ref_pcode = '0;
  logic [6:0] ref_ncode = '0;

  always @(negedge u_slice.bit_clk) begin
    if (ref_run) begin
      ref_data = ref_bits[6] ^ ref_bits[5];
      ref_bits = {ref_bits[5:0], ref_data};
    end
  end

  task automatic reference_eyes(input logic [6:0] pcode, input logic [6:0] ncode,
                                output real height_v [FFE_CODES]);
    real width_ui, phase_ui;
    @(negedge u_slice.bit_clk);
    ref_run   = 1;
    ref_ffe   = '0;
    ref_pcode = pcode;
    ref_ncode = ncode;
    force u_slice.data         = ref_data;
    force u_slice.ffe_sel      = ref_ffe;
    force u_slice.pcode        = ref_pcode;
    force u_slice.ncode        = ref_ncode;
    force u_slice.group_active = 4'hf;
    for (int code = 0; code < FFE_CODES; code++) begin
      @(negedge u_slice.bit_clk);
      ref_ffe = 8'((9'd1 << code) - 9'd1);
      do @(negedge u_slice.bit_clk); while (u_slice.stable_slots < TAPS + 4);
      u_slice.measure_eye(height_v[code], width_ui, phase_ui);
    end
    @(negedge u_slice.bit_clk);
    release u_slice.data;
    release u_slice.ffe_sel;
    release u_slice.pcode;
    release u_slice.ncode;
    release u_slice.group_active;
    ref_run = 0;
  endtask

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------
  function automatic void defaults();
    cmp_mode     = CMP_NORMAL;
    cmp_offset_v = CMP_OFFSET_V;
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

  // The six parts that cannot calibrate, the targets beyond the range first,
  // through one call of expect_flag, so that the build copies it once.
  task automatic flagged_parts();
    string      names [6]  = '{"target_beyond_range_pu", "target_beyond_range_pd",
                               "comparator_stuck_low", "comparator_stuck_high",
                               "comparator_alternating", "comparator_undecided"};
    cause_t     causes [6] = '{CAUSE_NO_FLIP, CAUSE_NO_FLIP, CAUSE_NO_FLIP, CAUSE_NO_FLIP,
                               CAUSE_UNSTEADY, CAUSE_DECISION_TIMEOUT};
    seq_state_t states [6] = '{SEQ_CAL_PU, SEQ_CAL_PD, SEQ_CAL_PU, SEQ_CAL_PU, SEQ_CAL_PU,
                               SEQ_CAL_PU};
    bit         flagged [6];
    for (int i = 0; i < 6; i++) begin
      defaults();
      case (i)
        0: shift_pu_v = u_slice.u_rep.pu_ref - u_slice.u_rep.pu_node(0) + BEYOND_V;
        1: shift_pd_v = u_slice.u_rep.pd_ref - u_slice.u_rep.pd_node(CODES - 1, 0) - BEYOND_V;
        2: cmp_mode = CMP_STUCK0;
        3: cmp_mode = CMP_STUCK1;
        4: cmp_mode = CMP_ALTERNATE;
        default: cmp_mode = CMP_UNDECIDED;
      endcase
      expect_flag(names[i], causes[i], states[i], flagged[i]);
    end
    cal_fail_flagged = flagged[0] && flagged[1];
    defaults();
  endtask

  // -------------------------------------------------------------------------
  // Failed, then good calibration
  // -------------------------------------------------------------------------
  // The pull-up target lies beyond the range at power-up, so the part flags
  // and drives the default codes. With the target back in range a restart
  // must clear the flag and the failure record and load the codes found,
  // which lie on the bench's own crossings and away from the defaults. Ends
  // in mission.
  task automatic failed_then_good_calibration();
    bit          finished, back, first_right, second_right;
    int          wrong = 0;
    int          pcode, ncode;
    real         pu_ideal, pd_ideal;
    logic [15:0] first, second;
    logic [6:0]  first_pcode, first_ncode;

    defaults();
    shift_pu_v = u_slice.u_rep.pu_ref - u_slice.u_rep.pu_node(0) + BEYOND_V;
    u_slice.power_up(POWER_UP_CYCLES, finished);
    repeat (200) @(posedge u_slice.clk1);
    u_slice.read_register(ADDR_STATUS, first);
    first_pcode  = u_slice.pcode;
    first_ncode  = u_slice.ncode;
    first_right  = finished && first[STATUS_CAL_DONE] && first[STATUS_CAL_FAIL] &&
                   u_slice.cal_fail && first[STATUS_CAUSE +: 3] == CAUSE_NO_FLIP &&
                   first[STATUS_FAIL_STATE +: 3] == SEQ_CAL_PU &&
                   first_pcode == DEFAULT_PCODE && first_ncode == DEFAULT_NCODE;

    defaults();
    put(ADDR_CTRL, 16'(1 << CTRL_CAL_START));
    play(wrong);
    settle(SEQ_MISSION, 4'hf, 1, back);
    u_slice.read_register(ADDR_STATUS, second);
    pcode        = int'(u_slice.pcode);
    ncode        = int'(u_slice.ncode);
    pu_ideal     = pu_crossing();
    pd_ideal     = pd_crossing(pcode);
    second_right = back && second[STATUS_CAL_DONE] && !second[STATUS_CAL_FAIL] &&
                   !u_slice.cal_fail && second[STATUS_CAUSE +: 3] == CAUSE_NONE &&
                   second[STATUS_FAIL_STATE +: 3] == SEQ_POWER_WAIT &&
                   distance(pcode, pu_ideal) < 1.0 && distance(ncode, pd_ideal) < 1.0 &&
                   (u_slice.pcode != DEFAULT_PCODE || u_slice.ncode != DEFAULT_NCODE);

    report("failed_then_good_calibration", first_right && second_right && wrong == 0,
           {$sformatf("first: cal_fail %0d, cause %0d, codes %0d/%0d; ", first[STATUS_CAL_FAIL],
                      first[STATUS_CAUSE +: 3], first_pcode, first_ncode),
            $sformatf("second: cal_fail %0d, cause %0d, codes %0d/%0d against %.2f/%.2f",
                      second[STATUS_CAL_FAIL], second[STATUS_CAUSE +: 3], pcode, ncode,
                      pu_ideal, pd_ideal)});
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
  // The sweep's pick is judged against eyes the bench measures itself on the
  // reference chain, at the codes the logic calibrated. Codes whose reference
  // eyes lie within TIE_V of the largest are tied, and the pick may be any of
  // them. The sweep's figure at every code must also be the reference's, so
  // that each height belongs to the code it is filed under.
  task automatic ffe_sweep();
    bit  finished, ok;
    int  best, largest, lowest, tied;
    real height_v [FFE_CODES];
    real width_ui [FFE_CODES];
    real phase_ui [FFE_CODES];
    real reference_v [FFE_CODES];
    real apart = 0.0;
    bit  pick_tied = 0;
    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    u_slice.sweep(best, height_v, width_ui, phase_ui, ok);
    reference_eyes(u_slice.pcode, u_slice.ncode, reference_v);

    largest = 0;
    lowest  = 0;
    for (int code = 1; code < FFE_CODES; code++) begin
      if (reference_v[code] > reference_v[largest]) largest = code;
      if (reference_v[code] < reference_v[lowest])  lowest = code;
    end
    tied = 0;
    for (int code = 0; code < FFE_CODES; code++) begin
      if (reference_v[code] >= reference_v[largest] - TIE_V) begin
        tied++;
        if (code == best) pick_tied = 1;
      end
      if (abs_difference(height_v[code], reference_v[code]) > apart)
        apart = abs_difference(height_v[code], reference_v[code]);
    end

    report("ffe_sweep_picks_largest_eye",
           finished && ok && best >= 0 && best < FFE_CODES && pick_tied &&
           reference_v[largest] - reference_v[lowest] > 1.0e-3 && apart < AGREE_V,
           {$sformatf("pick %0d; bench's own eyes: largest %0d at %.2f mV, ", best, largest,
                      reference_v[largest] * 1.0e3),
            $sformatf("%0d code(s) within %.0f uV of it, lowest %0d at %.2f mV; ", tied,
                      TIE_V * 1.0e6, lowest, reference_v[lowest] * 1.0e3),
            $sformatf("sweep apart by %.3f uV at most", apart * 1.0e6)});
  endtask

  // -------------------------------------------------------------------------
  // Register accesses
  // -------------------------------------------------------------------------
  // A build copies a host task into each place that calls it, so the cases
  // below queue their writes and expected reads and play them through one
  // call each of write_register and read_register.
  typedef struct packed {
    bit          read;
    logic [4:0]  address;
    logic [15:0] value;
  } access_t;

  access_t accesses [$];

  function automatic void put(logic [4:0] address, logic [15:0] value);
    accesses.push_back(access_t'({1'b0, address, value}));
  endfunction

  function automatic void expect_read(logic [4:0] address, logic [15:0] value);
    accesses.push_back(access_t'({1'b1, address, value}));
  endfunction

  // Plays the queue in order; every read that differs counts in wrong.
  task automatic play(inout int wrong);
    access_t     access;
    logic [15:0] value;
    while (accesses.size() > 0) begin
      access = accesses.pop_front();
      if (access.read) begin
        u_slice.read_register(access.address, value);
        if (value != access.value) begin
          wrong++;
          $display("  register 0x%02h reads 0x%04h, 0x%04h wanted", access.address, value,
                   access.value);
        end
      end else begin
        u_slice.write_register(access.address, access.value);
      end
    end
  endtask

  // Waits until the sequencer is in state with the groups given, after
  // leaving it first when leave is set, then two more cycles, so that idle
  // has taken the codes.
  task automatic settle(input seq_state_t state, input logic [3:0] groups, input bit leave,
                        output bit ok);
    bit left = !leave;
    ok = 0;
    repeat (POWER_UP_CYCLES) begin
      @(negedge u_slice.clk1);
      if (u_slice.u_logic.state != state) left = 1;
      if (left && u_slice.u_logic.state == state && u_slice.group_active == groups) begin
        ok = 1;
        break;
      end
    end
    repeat (2) @(negedge u_slice.clk1);
  endtask

  function automatic logic [7:0] thermometer(int code);
    return 8'((9'd1 << code) - 9'd1);
  endfunction

  function automatic bit holds_codes(seq_state_t state);
    return state == SEQ_RELEASE || state == SEQ_MISSION || state == SEQ_PARK;
  endfunction

  // -------------------------------------------------------------------------
  // Writes while driving
  // -------------------------------------------------------------------------
  // Watch of writes_while_driving: the first change of the five buses after
  // the writes must come from an idle driver, every group idle at this fall
  // of clk1 and the one before and the sequencer out of RELEASE, MISSION and
  // PARK at the one before, and carry every new value at once; none may
  // follow. The recalibration must keep every group idle.
  logic                 watching = 0;
  logic [CODE_BITS-1:0] watch_wanted;
  int                   watch_early;
  int                   watch_later;
  bit                   watch_taken;
  bit                   watch_right;
  int                   watch_cal_cycles;
  int                   watch_cal_driving;
  bit                   watch_done_fell;
  logic [3:0]           watch_groups;
  seq_state_t           watch_state;
  logic [CODE_BITS-1:0] watch_codes;

  always @(negedge u_slice.clk1) begin
    if (watching) begin
      if (codes_now != watch_codes) begin
        if (watch_groups != '0 || u_slice.group_active != '0 || holds_codes(watch_state)) begin
          watch_early++;
        end else if (!watch_taken) begin
          watch_taken = 1;
          watch_right = (codes_now == watch_wanted);
        end else begin
          watch_later++;
        end
      end
      if (u_slice.u_logic.state == SEQ_CAL_PU || u_slice.u_logic.state == SEQ_CAL_PD) begin
        watch_cal_cycles++;
        if (u_slice.group_active != '0) watch_cal_driving++;
      end
      if (!u_slice.cal_done) watch_done_fell = 1;
    end
    watch_groups = u_slice.group_active;
    watch_state  = u_slice.u_logic.state;
    watch_codes  = codes_now;
  end

  // From power-up, in mission at FFE code 3, FFE, IBAL, RELEASE, both
  // override codes and CTRL with the override are written, and the codes must
  // hold with every group still driving. CTRL is then written again with the
  // override and a calibration start: the groups park, idle takes the new
  // values, the calibration runs with every group idle and the groups return
  // to mission on the new values, the override codes kept through the code
  // load. Ends in mission.
  task automatic writes_while_driving(input bit finished);
    localparam logic [7:0]  RELEASE_NEW = 8'h1B;
    localparam logic [11:0] IBAL_NEW    = 12'h5A3;
    localparam int          FFE_OLD     = 3;
    localparam int          FFE_NEW     = 6;
    bit                   ok, held_driving, every_bus_new, back;
    int                   wrong = 0;
    int                   decisions_before;
    logic [6:0]           pcode_new, ncode_new;
    logic [CODE_BITS-1:0] held;
    u_slice.drive_code(FFE_OLD, MODE_MISSION, ok);
    pcode_new = u_slice.pcode + 7'd2;
    ncode_new = u_slice.ncode - 7'd2;
    held      = codes_now;

    watch_wanted      = {thermometer(FFE_NEW), pcode_new, ncode_new, RELEASE_NEW, IBAL_NEW};
    watch_early       = 0;
    watch_later       = 0;
    watch_taken       = 0;
    watch_right       = 0;
    watch_cal_cycles  = 0;
    watch_cal_driving = 0;
    watch_done_fell   = 0;
    every_bus_new     = held[41:34] != watch_wanted[41:34] && held[33:27] != watch_wanted[33:27] &&
                        held[26:20] != watch_wanted[26:20] && held[19:12] != watch_wanted[19:12] &&
                        held[11:0] != watch_wanted[11:0];
    @(negedge u_slice.clk1);
    watching = 1;

    put(ADDR_FFE, 16'(FFE_NEW));
    put(ADDR_IBAL, 16'(IBAL_NEW));
    put(ADDR_RELEASE, 16'(RELEASE_NEW));
    put(ADDR_PCODE_OVERRIDE, 16'(pcode_new));
    put(ADDR_NCODE_OVERRIDE, 16'(ncode_new));
    put(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    play(wrong);
    repeat (4 * GROUP_GAP_CYCLES) @(negedge u_slice.clk1);
    held_driving = u_slice.group_active == 4'hf && u_slice.u_logic.state == SEQ_MISSION &&
                   codes_now == held;

    decisions_before = u_slice.decisions;
    put(ADDR_CTRL, 16'((1 << CTRL_OVERRIDE) | (1 << CTRL_CAL_START)));
    play(wrong);
    settle(SEQ_MISSION, 4'hf, 1, back);
    watching = 0;

    report("writes_while_driving",
           finished && ok && every_bus_new && held_driving && watch_early == 0 && watch_taken &&
           watch_right && watch_later == 0 && watch_cal_cycles > 0 && watch_cal_driving == 0 &&
           watch_done_fell && u_slice.decisions - decisions_before == 2 * DECISIONS_PER_SIDE &&
           back && codes_now == watch_wanted && u_slice.cal_done && !u_slice.cal_fail,
           {$sformatf("held %0d, %0d moves before idle, taken in idle %0d (right %0d), ",
                      held_driving, watch_early, watch_taken, watch_right),
            $sformatf("%0d later; recalibration %0d decisions, ", watch_later,
                      u_slice.decisions - decisions_before),
            $sformatf("%0d of %0d cycles with a group on; back in mission %0d",
                      watch_cal_driving, watch_cal_cycles, back && codes_now == watch_wanted)});
  endtask

  // -------------------------------------------------------------------------
  // Register decisions (datasheet, section 3)
  // -------------------------------------------------------------------------
  // In mission: written registers read back what was written at once, while
  // PCODE and NCODE, read only, give the codes at the driver, which move
  // only once the groups are parked. Ends in idle.
  task automatic readback_staged_and_applied();
    localparam int          FFE_NEW     = 7;
    localparam logic [7:0]  RELEASE_NEW = 8'h4E;
    localparam logic [11:0] IBAL_NEW    = 12'h2C5;
    bit                   parked, driver_held, driver_took;
    int                   wrong_mission = 0;
    int                   wrong_idle    = 0;
    logic [6:0]           p, n;
    logic [CODE_BITS-1:0] prior;
    p      = u_slice.pcode;
    n      = u_slice.ncode;
    prior  = codes_now;
    put(ADDR_FFE, 16'(FFE_NEW));
    put(ADDR_IBAL, 16'(IBAL_NEW));
    put(ADDR_RELEASE, 16'(RELEASE_NEW));
    put(ADDR_PCODE_OVERRIDE, 16'(p + 7'd1));
    put(ADDR_NCODE_OVERRIDE, 16'(n + 7'd1));
    put(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    expect_read(ADDR_FFE, 16'(FFE_NEW));
    expect_read(ADDR_IBAL, 16'(IBAL_NEW));
    expect_read(ADDR_RELEASE, 16'(RELEASE_NEW));
    expect_read(ADDR_PCODE_OVERRIDE, 16'(p + 7'd1));
    expect_read(ADDR_NCODE_OVERRIDE, 16'(n + 7'd1));
    expect_read(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    expect_read(ADDR_PCODE, 16'(p));
    expect_read(ADDR_NCODE, 16'(n));
    play(wrong_mission);
    driver_held = codes_now == prior && u_slice.group_active == 4'hf;

    put(ADDR_MODE, 16'(MODE_IDLE));
    play(wrong_idle);
    settle(SEQ_IDLE, '0, 0, parked);
    expect_read(ADDR_FFE, 16'(FFE_NEW));
    expect_read(ADDR_PCODE, 16'(p + 7'd1));
    expect_read(ADDR_NCODE, 16'(n + 7'd1));
    play(wrong_idle);
    driver_took = codes_now == {thermometer(FFE_NEW), p + 7'd1, n + 7'd1, RELEASE_NEW, IBAL_NEW};

    report("readback_staged_and_applied",
           parked && driver_held && driver_took && wrong_mission == 0 && wrong_idle == 0,
           {$sformatf("in mission %0d wrong reads, driver held %0d; ", wrong_mission,
                      driver_held),
            $sformatf("in idle %0d wrong reads, driver took %0d", wrong_idle, driver_took)});
  endtask

  // In idle: a CTRL write sets the override to its bit 1, so a start alone
  // clears the override and a start with bit 1 keeps it. The start bit
  // reads 0. Ends in idle without the override.
  task automatic ctrl_write_sets_override();
    bit         cal_a, cal_b, over_taken, cal_back, over_kept;
    int         wrong = 0;
    logic [6:0] cal_p, cal_n, over_p, over_n;
    put(ADDR_CTRL, 16'h0000);
    play(wrong);
    repeat (2) @(negedge u_slice.clk1);
    cal_p  = u_slice.pcode;
    cal_n  = u_slice.ncode;
    over_p = cal_p + 7'd3;
    over_n = cal_n - 7'd3;
    put(ADDR_PCODE_OVERRIDE, 16'(over_p));
    put(ADDR_NCODE_OVERRIDE, 16'(over_n));
    put(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    expect_read(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    play(wrong);
    repeat (2) @(negedge u_slice.clk1);
    over_taken = u_slice.pcode == over_p && u_slice.ncode == over_n;

    put(ADDR_CTRL, 16'(1 << CTRL_CAL_START));
    expect_read(ADDR_CTRL, 16'h0000);
    play(wrong);
    settle(SEQ_IDLE, '0, 1, cal_a);
    cal_back = u_slice.pcode == cal_p && u_slice.ncode == cal_n;

    put(ADDR_CTRL, 16'((1 << CTRL_OVERRIDE) | (1 << CTRL_CAL_START)));
    expect_read(ADDR_CTRL, 16'(1 << CTRL_OVERRIDE));
    play(wrong);
    settle(SEQ_IDLE, '0, 1, cal_b);
    over_kept = u_slice.pcode == over_p && u_slice.ncode == over_n;
    put(ADDR_CTRL, 16'h0000);
    play(wrong);

    report("ctrl_write_sets_override",
           cal_a && cal_b && wrong == 0 && over_taken && cal_back && over_kept &&
           u_slice.cal_done && !u_slice.cal_fail,
           {$sformatf("override taken %0d, start alone back to %0d/%0d: %0d, ", over_taken,
                      cal_p, cal_n, cal_back),
            $sformatf("start with bit 1 keeps %0d/%0d: %0d, %0d wrong reads", over_p, over_n,
                      over_kept, wrong)});
  endtask

  // In idle: IBAL is loaded from the table on an accepted FFE write and on a
  // write to the table entry of the FFE code in use; other entries leave it.
  // The first writes are the bring-up order at FFE code 0, as after reset:
  // the table entry, no FFE write after it. Ends in idle.
  task automatic ibal_table_write_reloads_current();
    bit bring_up, held, taken, released, parked;
    int wrong = 0;
    put(ADDR_FFE, 16'd0);
    put(ADDR_IBAL_TABLE + 5'd0, 16'h0A5);
    expect_read(ADDR_IBAL, 16'h0A5);
    play(wrong);
    repeat (2) @(negedge u_slice.clk1);
    bring_up = u_slice.ibal_code == 12'h0A5;

    put(ADDR_FFE, 16'd4);
    expect_read(ADDR_IBAL, 16'(IBAL_RESET));
    put(ADDR_IBAL_TABLE + 5'd4, 16'h123);
    expect_read(ADDR_IBAL, 16'h123);
    put(ADDR_IBAL_TABLE + 5'd5, 16'h456);
    expect_read(ADDR_IBAL, 16'h123);
    put(ADDR_IBAL, 16'h0F0);
    put(ADDR_IBAL_TABLE + 5'd3, 16'h777);
    expect_read(ADDR_IBAL, 16'h0F0);
    put(ADDR_IBAL_TABLE + 5'd4, 16'h321);
    expect_read(ADDR_IBAL, 16'h321);
    put(ADDR_FFE, 16'd5);
    expect_read(ADDR_IBAL, 16'h456);
    put(ADDR_FFE, 16'd9);
    expect_read(ADDR_IBAL, 16'h456);
    put(ADDR_MODE, 16'(MODE_MISSION));
    play(wrong);

    // in mission the reload waits in IBAL for the next park, like any write
    settle(SEQ_MISSION, 4'hf, 0, released);
    put(ADDR_IBAL_TABLE + 5'd5, 16'h654);
    expect_read(ADDR_IBAL, 16'h654);
    play(wrong);
    held = u_slice.ibal_code == 12'h456;
    put(ADDR_MODE, 16'(MODE_IDLE));
    play(wrong);
    settle(SEQ_IDLE, '0, 0, parked);
    taken = u_slice.ibal_code == 12'h654;

    report("ibal_table_write_reloads_current",
           released && parked && bring_up && held && taken && wrong == 0,
           {$sformatf("bring-up order %0d, %0d wrong reads, ", bring_up, wrong),
            $sformatf("held while driving %0d, taken in idle %0d", held, taken)});
  endtask

  // One power-up for the four: each case starts where the one before ends.
  task automatic register_cases();
    bit finished;
    defaults();
    u_slice.power_up(POWER_UP_CYCLES, finished);
    writes_while_driving(finished);
    readback_staged_and_applied();
    ctrl_write_sets_override();
    ibal_table_write_reloads_current();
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
    flagged_parts();
    failed_then_good_calibration();
    for (int side = 0; side < 2; side++)
      wait_timeout(side == 0 ? "pu_wait_timeout" : "pd_wait_timeout",
                   side == 0 ? SEQ_CAL_PU : SEQ_CAL_PD);
    ffe_sweep();
    register_cases();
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
