// ---------------------------------------------------------------------------
// chan_rn.sv : pads, channel and far end as a bit-rate FIR
// ---------------------------------------------------------------------------
module chan_rn
  import rn_pkg::*;
(
  input  logic bit_clk,
  input  logic data,
  input  real  level [GROUPS],
  input  real  z_ohm,
  input  real  edge_s,
  input  real  delay_s [GROUPS],
  input  logic full,
  input  real  probe,
  output real  far [PHASES],
  output real  far_probe,
  output logic data_out,
  output int   cursor
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int STEPS  = 2048;
  localparam int POINTS = TAPS * PHASES;
  localparam int TABLES = 3;

  // -------------------------------------------------------------------------
  // Step tables
  // -------------------------------------------------------------------------
  real ui;
  real dt;
  real step_z     [TABLES];
  real step_table [TABLES][STEPS];

  initial begin
    ui = param("ui");
    dt = param("step_dt");
    if (!(ui > 0.0) || dt < 0.999 * ui / PHASES || dt > 1.001 * ui / PHASES)
      $fatal(1, "chan_rn: step_dt %g s is not ui/%0d", dt, PHASES);
    for (int i = 0; i < TABLES; i++) begin
      step_z[i] = param("step_z", i);
      for (int m = 0; m < STEPS; m++)
        step_table[i][m] = param($sformatf("step%0d", i), m);
    end
    if (!(step_z[0] < step_z[1] && step_z[1] < step_z[2]))
      $fatal(1, "chan_rn: step_z must rise with the index");
  end

  // -------------------------------------------------------------------------
  // Pulse response of each group
  // -------------------------------------------------------------------------
  real step      [STEPS];      // at the model's Z
  real step_area [STEPS];      // running integral of step, V s
  real pulse     [GROUPS][POINTS];
  real pulse_sum [POINTS];
  real built_z, built_edge;
  real built_delay [GROUPS];
  bit  built;

  // step at the model's Z, linear in Z between the two nearest tables
  function automatic void blend(real z);
    int  i = (z < step_z[1]) ? 0 : 1;
    real w = (z - step_z[i]) / (step_z[i + 1] - step_z[i]);
    for (int m = 0; m < STEPS; m++)
      step[m] = (1.0 - w) * step_table[i][m] + w * step_table[i + 1][m];
    step_area[0] = 0.0;
    for (int m = 1; m < STEPS; m++)
      step_area[m] = step_area[m - 1] + 0.5 * (step[m - 1] + step[m]) * dt;
  endfunction

  // integral of the step from 0 to t, exact for the linear interpolation
  function automatic real area(real t);
    int  m;
    real x;
    if (t <= 0.0) return 0.0;
    m = int'($floor(t / dt));
    if (m >= STEPS - 1) return step_area[STEPS - 1] + step[STEPS - 1] * (t - (STEPS - 1) * dt);
    x = t / dt - m;
    return step_area[m] + dt * x * (step[m] + 0.5 * x * (step[m + 1] - step[m]));
  endfunction

  // step through a linear source ramp of edge_s from 0 to 100 %
  function automatic real ramp_step(real t);
    return (area(t) - area(t - built_edge)) / built_edge;
  endfunction

  // returns the grid point of the summed pulse's peak
  function automatic int rebuild();
    real total;
    real peak = 0.0;
    int  peak_point = 0;
    blend(z_ohm);
    built_z    = z_ohm;
    built_edge = edge_s;
    for (int g = 0; g < GROUPS; g++) begin
      built_delay[g] = delay_s[g];
      for (int i = 0; i < POINTS; i++) begin
        real t = i * ui / PHASES - delay_s[g];
        pulse[g][i] = ramp_step(t) - ramp_step(t - ui);
      end
    end

    for (int i = 0; i < POINTS; i++) begin
      total = 0.0;
      for (int g = 0; g < GROUPS; g++) total += pulse[g][i];
      pulse_sum[i] = total;
      if (total > peak) begin
        peak       = total;
        peak_point = i;
      end
    end
    built = 1;
    return peak_point;
  endfunction

  function automatic bit stale();
    if (!built || z_ohm != built_z || edge_s != built_edge) return 1;
    for (int g = 0; g < GROUPS; g++)
      if (delay_s[g] != built_delay[g]) return 1;
    return 0;
  endfunction

  // -------------------------------------------------------------------------
  // FIR
  // -------------------------------------------------------------------------
  // Group g's level k slots back is history[g][head + k]. Each level is
  // written twice, TAPS apart, so that the taps are read in one run without
  // a wrap. Grid point i of the slot lies i ui/32 after the launch of its
  // bit; a negative i looks back into earlier slots.
  real history [GROUPS][2 * TAPS];
  int  head = 0;
  int  uniform_slots;

  // Once every group has carried the same level for a whole pulse length,
  // the sum over groups is taken once, in pulse_sum.
  function automatic real sample(int i);
    real v     = 0.0;
    int  first = (i < 0) ? (-i + PHASES - 1) / PHASES : 0;
    int  last  = (POINTS - 1 - i) / PHASES;
    if (last > TAPS - 1) last = TAPS - 1;
    if (uniform_slots >= TAPS) begin
      for (int k = first; k <= last; k++)
        v += history[0][head + k] * pulse_sum[k * PHASES + i];
    end else begin
      for (int k = first; k <= last; k++)
        for (int g = 0; g < GROUPS; g++)
          v += history[g][head + k] * pulse[g][k * PHASES + i];
    end
    return v;
  endfunction

  function automatic real sample_between(real position);
    int  i = int'($floor(position));
    real x = position - i;
    return (1.0 - x) * sample(i) + x * sample(i + 1);
  endfunction

  // An idle group's level is exactly 0, and a driving group's never is. Z is
  // checked only while a group drives, so that reset and calibration codes
  // far from 50 ohm pass; the tables are stretched by one step at most.
  function automatic bit driving();
    for (int g = 0; g < GROUPS; g++)
      if (level[g] != 0.0) return 1;
    return 0;
  endfunction

  always @(posedge bit_clk) begin
    assert (!driving() ||
            (z_ohm > 2.0 * step_z[0] - step_z[1] && z_ohm < 2.0 * step_z[2] - step_z[1]))
      else $error("chan_rn: Z %.1f ohm lies beyond the step tables", z_ohm);
    assert (probe > -(TAPS - 1) * PHASES && probe < PHASES - 1)
      else $error("chan_rn: probe %g outside the FIR", probe);
    if (stale()) cursor <= rebuild() / PHASES;

    head = (head == 0) ? TAPS - 1 : head - 1;
    for (int g = 0; g < GROUPS; g++) begin
      history[g][head]        = level[g];
      history[g][head + TAPS] = level[g];
    end
    if (level[1] != level[0] || level[2] != level[0] || level[3] != level[0]) uniform_slots = 0;
    else if (uniform_slots < TAPS) uniform_slots++;

    if (full)
      for (int i = 0; i < PHASES; i++) far[i] <= sample(i);
    far_probe <= sample_between(probe);
    data_out  <= data;
  end

endmodule
