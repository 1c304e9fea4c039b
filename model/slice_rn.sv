// ---------------------------------------------------------------------------
// slice_rn.sv : the logic closed around the model, host tasks
// ---------------------------------------------------------------------------
module slice_rn
  import rn_pkg::*;
  import gert_pkg::*;
#(
  parameter int COUNT = 254
) (
  input  cmp_mode_e   cmp_mode,
  input  real         cmp_offset_v,
  input  real         cmp_noise_v,
  input  int          cmp_seed,
  input  real         shift_pu_v,
  input  real         shift_pd_v,
  input  logic [15:0] word
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real    DIVIDER_DELAY = 20.0;       // ps, clk2 rise to clk1 edge
  localparam int     SETTLE_SLOTS  = TAPS + 4;
  localparam longint RING          = 256;

  // -------------------------------------------------------------------------
  // Clocks
  // -------------------------------------------------------------------------
  // bit_clk rises at ui/2 + n ui and clk2 moves at ui/4 + 4 ui k, so no bit
  // edge meets a clk2 edge. clk1 follows clk2 as the divider does.
  real  ui_ps;
  logic bit_clk = 0;
  logic clk2    = 0;
  logic clk1    = 0;

  initial begin
    ui_ps = param("ui") * 1.0e12;
    fork
      forever #(ui_ps / 2.0) bit_clk = ~bit_clk;
      begin
        #(ui_ps / 4.0);
        forever #(4.0 * ui_ps) clk2 = ~clk2;
      end
    join_none
  end

  always @(posedge clk2) begin
    #(DIVIDER_DELAY);
    clk1 = ~clk1;
  end

  // -------------------------------------------------------------------------
  // Logic
  // -------------------------------------------------------------------------
  logic        por_n     = 0;
  logic        reg_we    = 0;
  logic [4:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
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

  gert_logic u_logic (
    .clk1         (clk1),
    .clk2         (clk2),
    .por_n        (por_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .word         (word),
    .d8           (d8),
    .ffe_sel      (ffe_sel),
    .pcode        (pcode),
    .ncode        (ncode),
    .release_code (release_code),
    .ibal_code    (ibal_code),
    .group_active (group_active),
    .cmp_clk      (cmp_clk),
    .rep_sel      (rep_sel),
    .rep_pcode    (rep_pcode),
    .rep_ncode    (rep_ncode),
    .cmp_q        (cmp_q),
    .cmp_qb       (cmp_qb),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .cal_active   ()
  );

  // -------------------------------------------------------------------------
  // Replica and comparator
  // -------------------------------------------------------------------------
  real v_node;
  real v_ref;
  int  decisions;

  rep_rn u_rep (
    .rep_sel    (rep_sel),
    .rep_pcode  (rep_pcode),
    .rep_ncode  (rep_ncode),
    .shift_pu_v (shift_pu_v),
    .shift_pd_v (shift_pd_v),
    .v_node     (v_node),
    .v_ref      (v_ref)
  );

  comp_rn u_comp (
    .cmp_clk    (cmp_clk),
    .rep_sel    (rep_sel),
    .v_node     (v_node),
    .v_ref      (v_ref),
    .offset_v   (cmp_offset_v),
    .noise_v    (cmp_noise_v),
    .seed       (cmp_seed),
    .mode       (cmp_mode),
    .q          (cmp_q),
    .qb         (cmp_qb),
    .decisions  (decisions)
  );

  // -------------------------------------------------------------------------
  // Serialiser, driver, channel and eye
  // -------------------------------------------------------------------------
  logic data;
  real  level [GROUPS];
  real  z_ohm;
  real  edge_s;
  real  delay_s [GROUPS];
  int   stable_slots;
  logic full  = 1;
  real  probe = 0.0;
  real  far [PHASES];
  real  far_probe;
  logic far_data;
  int   cursor;
  logic eye_start = 0;
  logic eye_busy;
  logic eye_done;
  real  eye_height_v;
  real  eye_width_ui;
  real  eye_phase_ui;

  ser81_rn u_ser (
    .bit_clk      (bit_clk),
    .clk2         (clk2),
    .d8           (d8),
    .data         (data)
  );

  drv_rn u_drv (
    .bit_clk      (bit_clk),
    .data         (data),
    .ffe_sel      (ffe_sel),
    .pcode        (pcode),
    .ncode        (ncode),
    .group_active (group_active),
    .level        (level),
    .z_ohm        (z_ohm),
    .edge_s       (edge_s),
    .delay_s      (delay_s),
    .stable_slots (stable_slots)
  );

  chan_rn u_chan (
    .bit_clk      (bit_clk),
    .data         (data),
    .level        (level),
    .z_ohm        (z_ohm),
    .edge_s       (edge_s),
    .delay_s      (delay_s),
    .full         (full),
    .probe        (probe),
    .far          (far),
    .far_probe    (far_probe),
    .data_out     (far_data),
    .cursor       (cursor)
  );

  // -------------------------------------------------------------------------
  // Driver supply
  // -------------------------------------------------------------------------
  logic tank_hold = 1;
  real  vddd   [PHASES];
  real  i_load [PHASES];

  tank_rn u_tank (
    .bit_clk      (bit_clk),
    .data         (data),
    .ffe_sel      (ffe_sel),
    .ibal_code    (ibal_code),
    .hold         (tank_hold),
    .vddd         (vddd),
    .i_load       (i_load)
  );

  eye_rn #(.COUNT(COUNT)) u_eye (
    .bit_clk      (bit_clk),
    .start        (eye_start),
    .data         (far_data),
    .far          (far),
    .cursor       (cursor),
    .stable_slots (stable_slots),
    .settle_slots (SETTLE_SLOTS),
    .busy         (eye_busy),
    .done         (eye_done),
    .height_v     (eye_height_v),
    .width_ui     (eye_width_ui),
    .phase_ui     (eye_phase_ui)
  );

  // -------------------------------------------------------------------------
  // Slicer for the long run
  // -------------------------------------------------------------------------
  // Bit n is sampled at grid point (n + cursor) * 32 + offset. The sample is
  // taken one slot late, at a negative probe position, so that jitter of a
  // few grid points never needs a bit that has not been sent yet.
  bit     slicing     = 0;
  int     lag;
  int     phase_point;
  real    noise_v;
  real    jitter_points;
  int     slicer_seed;
  longint slots_seen;
  longint sliced;
  longint slicer_errors;
  logic   sent [RING];

  always @(posedge bit_clk) begin
    if (slicing) begin
      sent[int'(slots_seen % RING)] = far_data;
      if (slots_seen >= longint'(lag)) begin
        logic decided;
        decided = (far_probe + noise_v * gauss(slicer_seed)) > 0.0;
        if (decided != sent[int'((slots_seen - longint'(lag)) % RING)])
          slicer_errors <= slicer_errors + 1;
        sliced <= sliced + 1;
      end
      slots_seen <= slots_seen + 1;
      probe      <= real'(phase_point - PHASES) + jitter_points * gauss(slicer_seed);
      assert (stable_slots >= SETTLE_SLOTS)
        else $error("slice_rn: the driver setting changed during the long run");
    end
  end

  // -------------------------------------------------------------------------
  // Host tasks
  // -------------------------------------------------------------------------
  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    @(negedge clk1);
    reg_we    = 1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge clk1);
    reg_we    = 0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] value);
    @(negedge clk1);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  function automatic seq_state_t status_state(logic [15:0] status);
    return seq_state_t'(status[STATUS_STATE +: 3]);
  endfunction

  // Holds por_n low for a few cycles, then waits for the sequencer to end
  // its calibration, well or not. finished is 0 when it never ends.
  task automatic power_up(input int cycles, output bit finished);
    por_n = 0;
    repeat (4) @(posedge clk1);
    #(ui_ps);
    por_n = 1;
    finished = 0;
    repeat (cycles) begin
      @(posedge clk1);
      if (cal_done || cal_fail) begin
        finished = 1;
        break;
      end
    end
  endtask

  // Parks the driver, loads the FFE code, runs it in mode and waits until the
  // channel holds no bit of an earlier setting. The FFE write loads ibal from
  // the table, and ibal_off then turns it off.
  task automatic drive_code(input int code, input mode_t mode, output bit ok,
                            input bit ibal_off = 0);
    logic [15:0] status;
    ok = 0;

    write_register(ADDR_MODE, 16'(MODE_IDLE));
    repeat (200) begin
      read_register(ADDR_STATUS, status);
      if (status_state(status) == SEQ_IDLE && group_active == '0) break;
    end
    if (status_state(status) != SEQ_IDLE) return;

    write_register(ADDR_FFE, 16'(code));
    if (ibal_off) write_register(ADDR_IBAL, 16'h0000);
    repeat (2) @(posedge clk1);
    if (ffe_sel != 8'((9'd1 << code) - 9'd1)) return;

    write_register(ADDR_MODE, 16'(mode));
    repeat (200) begin
      @(posedge clk1);
      if (group_active == 4'hf) break;
    end
    if (group_active != 4'hf) return;

    while (stable_slots < SETTLE_SLOTS) @(posedge bit_clk);
    ok = 1;
  endtask

  task automatic measure_eye(output real height_v, output real width_ui, output real phase_ui);
    full = 1;
    @(negedge bit_clk);
    eye_start = 1;
    @(posedge eye_busy);
    @(negedge bit_clk);
    eye_start = 0;
    @(posedge eye_done);
    height_v = eye_height_v;
    width_ui = eye_width_ui;
    phase_ui = eye_phase_ui;
  endtask

  task automatic load_ibal_table(input logic [11:0] table_codes [FFE_CODES]);
    for (int code = 0; code < FFE_CODES; code++)
      write_register(ADDR_IBAL_TABLE + 5'(code), 16'(table_codes[code]));
  endtask

  // Peak-to-peak vddd over COUNT bits, after two envelope time constants
  // (2L/R each) of the tank from rest.
  task automatic measure_bounce(output real pp_v);
    real lowest  =  1.0e30;
    real highest = -1.0e30;
    int  settle;

    if (!u_tank.supplied) $fatal(1, "slice_rn: no supply shapes in the parameters, no bounce");
    settle = int'($ceil(2.0 * 2.0 * param("tank_l") / param("tank_r") / param("ui")));

    @(negedge bit_clk);
    tank_hold = 0;
    repeat (settle) @(negedge bit_clk);
    repeat (COUNT) begin
      @(negedge bit_clk);
      for (int i = 0; i < PHASES; i++) begin
        if (vddd[i] < lowest) lowest = vddd[i];
        if (vddd[i] > highest) highest = vddd[i];
      end
      assert (stable_slots >= SETTLE_SLOTS)
        else $error("slice_rn: the driver setting changed while the bounce was recorded");
    end
    tank_hold = 1;
    pp_v = highest - lowest;
  endtask

  // FFE codes 0 to 8 in PRBS7; best is the code of the largest eye height.
  task automatic sweep(output int best, output real height_v [FFE_CODES],
                       output real width_ui [FFE_CODES], output real phase_ui [FFE_CODES],
                       output bit ok);
    best = 0;
    for (int code = 0; code < FFE_CODES; code++) begin
      drive_code(code, MODE_PRBS7, ok);
      if (!ok) return;
      measure_eye(height_v[code], width_ui[code], phase_ui[code]);
      if (height_v[code] > height_v[best]) best = code;
    end
  endtask

  // count bits at the phase of the eye, with Gaussian noise and jitter
  task automatic long_run(input longint count, input real phase_ui, input real noise_rms_v,
                          input real jitter_rms_s, input int seed, output longint bits,
                          output longint errors);
    int offset = int'($floor(phase_ui * PHASES + 0.5));
    int whole  = int'($floor(real'(offset) / PHASES));

    phase_point   = offset - whole * PHASES;
    lag           = cursor + whole + 1;
    noise_v       = noise_rms_v;
    jitter_points = jitter_rms_s / (ui_ps * 1.0e-12 / PHASES);
    slicer_seed   = seed;
    slots_seen    = 0;
    sliced        = 0;
    slicer_errors = 0;

    @(negedge bit_clk);
    full  = 0;
    probe = real'(phase_point - PHASES);
    @(negedge bit_clk);
    slicing = 1;
    while (sliced < count) @(negedge bit_clk);
    slicing = 0;
    full    = 1;
    bits    = sliced;
    errors  = slicer_errors;
  endtask

endmodule
