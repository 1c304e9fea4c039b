// ---------------------------------------------------------------------------
// tank_rn_tb.sv : tank_rn on a bit sequence read from a file
// ---------------------------------------------------------------------------
module tank_rn_tb;
  import rn_pkg::*;

  timeunit 1ps;
  timeprecision 1fs;

  logic        bit_clk   = 0;
  logic        data      = 0;
  logic [7:0]  ffe_sel   = '0;
  logic [11:0] ibal_code = '0;
  logic        hold      = 1;
  real         vddd   [PHASES];
  real         i_load [PHASES];

  tank_rn u_tank (
    .bit_clk      (bit_clk),
    .data         (data),
    .ffe_sel      (ffe_sel),
    .ibal_code    (ibal_code),
    .hold         (hold),
    .vddd         (vddd),
    .i_load       (i_load)
  );

  // +bits holds "hold data ffe c00 c01 c10 c11" a bit. +wave gets a line a
  // bit: the 32 vddd samples at the ends of the grid steps, then the 32 mean
  // load currents of those steps.
  initial begin
    string bits_path, wave_path, line;
    string fields[$];
    int    fd, out, number, count;
    real   ui_ps;

    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("wave=%s", wave_path))
      $fatal(1, "tank_rn_tb: needs +bits=FILE +wave=FILE");
    ui_ps  = param("ui") * 1.0e12;
    number = 0;
    count  = 0;
    fd = $fopen(bits_path, "r");
    if (fd == 0) $fatal(1, "tank_rn_tb: cannot open %s", bits_path);
    out = $fopen(wave_path, "w");
    if (out == 0) $fatal(1, "tank_rn_tb: cannot write %s", wave_path);
    fork
      forever #(ui_ps / 2.0) bit_clk = ~bit_clk;
    join_none

    @(negedge bit_clk);
    while ($fgets(line, fd) > 0) begin
      number++;
      params_file::split(line, fields);
      if (fields.size() == 0) continue;
      if (fields.size() != 7) $fatal(1, "tank_rn_tb: %s:%0d: %s", bits_path, number, line);
      hold    = fields[0] == "1";
      data    = fields[1] == "1";
      ffe_sel = 8'((9'd1 << fields[2].atoi()) - 9'd1);
      for (int pattern = 0; pattern < 4; pattern++)
        ibal_code[3 * pattern +: 3] = 3'(fields[pattern + 3].atoi());
      @(negedge bit_clk);
      for (int i = 0; i < PHASES; i++) $fwrite(out, "%.12e ", vddd[i]);
      for (int i = 0; i < PHASES; i++) $fwrite(out, "%.12e ", i_load[i]);
      $fwrite(out, "\n");
      count++;
    end
    $fclose(fd);
    $fclose(out);
    $display("bits = %0d", count);
    $finish;
  end

endmodule
