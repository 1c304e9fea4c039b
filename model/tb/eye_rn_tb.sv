// ---------------------------------------------------------------------------
// eye_rn_tb.sv : eye_rn on a waveform read from a file
// ---------------------------------------------------------------------------
module eye_rn_tb;
  import rn_pkg::*;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int COUNT = 254;

  logic bit_clk = 0;
  logic start   = 0;
  logic data    = 0;
  real  far [PHASES];
  int   cursor;
  logic busy;
  logic done;
  real  height_v;
  real  width_ui;
  real  phase_ui;

  eye_rn #(.COUNT(COUNT)) u_eye (
    .bit_clk      (bit_clk),
    .start        (start),
    .data         (data),
    .far          (far),
    .cursor       (cursor),
    .stable_slots (1 << 20),
    .settle_slots (TAPS),
    .busy         (busy),
    .done         (done),
    .height_v     (height_v),
    .width_ui     (width_ui),
    .phase_ui     (phase_ui)
  );

  always #10 bit_clk = ~bit_clk;

  // +wave holds one far-end sample a line on the ui/32 grid, +bits one bit a
  // line. eye_rn records from the slot after start, so bit +first is the
  // first compared bit, and its cursor lies +cursor slots later.
  initial begin
    string wave_path, bits_path, line;
    int    fd, first;
    real   samples[$];
    logic  bits[$];
    real   value;

    if (!$value$plusargs("wave=%s", wave_path) || !$value$plusargs("bits=%s", bits_path) ||
        !$value$plusargs("first=%d", first) || !$value$plusargs("cursor=%d", cursor))
      $fatal(1, "eye_rn_tb: needs +wave, +bits, +first and +cursor");

    fd = $fopen(wave_path, "r");
    if (fd == 0) $fatal(1, "eye_rn_tb: cannot open %s", wave_path);
    while ($fgets(line, fd) > 0)
      if ($sscanf(line, "%f", value) == 1) samples.push_back(value);
    $fclose(fd);
    fd = $fopen(bits_path, "r");
    if (fd == 0) $fatal(1, "eye_rn_tb: cannot open %s", bits_path);
    while ($fgets(line, fd) > 0)
      if (line.len() > 0 && (line[0] == "0" || line[0] == "1")) bits.push_back(line[0] == "1");
    $fclose(fd);

    for (int slot = 0; slot < bits.size() && !done; slot++) begin
      @(negedge bit_clk);
      start = (slot == first - 1);
      data  = bits[slot];
      for (int i = 0; i < PHASES; i++) far[i] = samples[slot * PHASES + i];
    end
    if (!done) @(posedge done);

    $display("height_mv = %.6f", height_v * 1.0e3);
    $display("width_ui = %.6f", width_ui);
    $display("phase_ui = %.6f", phase_ui);
    $finish;
  end

endmodule
