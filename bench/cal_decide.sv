// ---------------------------------------------------------------------------
// cal_decide.sv : cal_top deciding on a seed's measured replica levels
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The comparator is a table of margins in uV, one for each code of each
// side: the replica node less the reference and less the comparator's trip
// point, all from transistor runs. q is high where the margin is positive.
module cal_decide;

  localparam real CLOCK_PERIOD = 1.0;
  localparam real POR_RELEASE  = 3.0;
  localparam real CMP_DELAY    = 0.1;
  localparam real STOP         = 2000.0;

  logic        clk   = 1'b0;
  logic        por_n = 1'b0;
  logic        q     = 1'b0;
  logic        qb    = 1'b1;
  logic [18:0] out;

  integer margin [0:1][0:127];

  cal_top u_top (
    .in  ({clk, por_n, q, qb}),
    .out (out)
  );

  wire       cmp_clk  = out[17];
  wire       sel      = out[16];
  wire [6:0] pcode    = ~out[15:9];
  wire [6:0] ncode    = out[8:2];
  wire       cal_done = out[1];
  wire       cal_fail = out[0];

  // ---- margin table ---------------------------------------------------
  initial begin : load
    string  path;
    integer file;
    integer value;

    if (!$value$plusargs("margins=%s", path)) begin
      $display("ERROR: no +margins=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", path);
      $finish;
    end
    for (int side = 0; side < 2; side++) begin
      for (int code = 0; code < 128; code++) begin
        if ($fscanf(file, "%d", value) != 1) begin
          $display("ERROR: %s ends at side %0d code %0d", path, side, code);
          $finish;
        end
        margin[side][code] = value;
      end
    end
    if ($fscanf(file, "%d", value) == 1) begin
      $display("ERROR: %s holds more than 256 margins", path);
      $finish;
    end
    $fclose(file);
  end

  // ---- clk1 and power-on reset ----------------------------------------
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  initial #(POR_RELEASE) por_n = 1'b1;

  // ---- comparator -----------------------------------------------------
  always @(posedge cmp_clk) begin : decide
    integer value;

    value = margin[sel][sel ? ncode : pcode];
    $display("decision %0d %0d %0d %0d %0d", sel, pcode, ncode, value, value > 0);
    #(CMP_DELAY);
    q  = value > 0;
    qb = !q;
  end

  // ---- result ---------------------------------------------------------
  initial begin
    fork
      begin
        wait (cal_done);
        $display("result %0d %0d %0d", pcode, ncode, cal_fail);
      end
      begin
        #(STOP);
        $display("ERROR: cal_done low at %0.0f ns", STOP);
      end
    join_any
    $finish;
  end

endmodule
