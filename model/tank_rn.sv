// ---------------------------------------------------------------------------
// tank_rn.sv : vddd package and decoupling under the pattern current
// ---------------------------------------------------------------------------
module tank_rn
  import rn_pkg::*;
(
  input  logic        bit_clk,
  input  logic        data,
  input  logic [7:0]  ffe_sel,
  input  logic [11:0] ibal_code,
  input  logic        hold,
  output real         vddd [PHASES],
  output real         i_load [PHASES]
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int PATTERNS  = 4;
  localparam int IBAL_MAX  = 7;
  localparam int SUBSTEPS  = 8;      // integration steps a grid point

  // -------------------------------------------------------------------------
  // Package, decoupling and currents
  // -------------------------------------------------------------------------
  real ui, vsup, l_pkg, r_pkg, c_dec;
  real drv_i     [FFE_CODES][PATTERNS];
  real drv_q     [FFE_CODES][PATTERNS];
  real drv_at    [FFE_CODES];
  real ibal_i    [IBAL_MAX + 1][PATTERNS];
  real ibal_q    [IBAL_MAX + 1][PATTERNS];
  real ibal_at   [IBAL_MAX + 1];

  function automatic string pattern_name(int p);
    return $sformatf("%0d%0d", p / 2, p % 2);
  endfunction

  initial begin
    ui    = param("ui");
    vsup  = param("vddd");
    l_pkg = param("tank_l");
    r_pkg = param("tank_r");
    c_dec = param("tank_c");
    if (!(l_pkg > 0.0 && r_pkg > 0.0 && c_dec > 0.0))
      $fatal(1, "tank_rn: tank_l, tank_r and tank_c must be positive");
    for (int p = 0; p < PATTERNS; p++) begin
      for (int k = 0; k < FFE_CODES; k++) begin
        drv_i[k][p] = param({"drv_i_", pattern_name(p)}, k);
        drv_q[k][p] = param({"drv_q_", pattern_name(p)}, k);
      end
      for (int c = 0; c <= IBAL_MAX; c++) begin
        ibal_i[c][p] = param({"ibal_i_", pattern_name(p)}, c);
        ibal_q[c][p] = param({"ibal_q_", pattern_name(p)}, c);
      end
    end
    for (int k = 0; k < FFE_CODES; k++) begin
      drv_at[k] = param("drv_edge_at", k);
      if (!(drv_at[k] > 0.0 && drv_at[k] < ui))
        $fatal(1, "tank_rn: drv_edge_at %0d = %g s lies outside the bit", k, drv_at[k]);
    end
    for (int c = 0; c <= IBAL_MAX; c++) begin
      ibal_at[c] = param("ibal_edge_at", c);
      if (!(ibal_at[c] > 0.0 && ibal_at[c] < ui))
        $fatal(1, "tank_rn: ibal_edge_at %0d = %g s lies outside the bit", c, ibal_at[c]);
    end
  end

  // -------------------------------------------------------------------------
  // Load current within a bit
  // -------------------------------------------------------------------------
  // A bit of pattern p draws its mean current i_p, of which the edge charge
  // q_p comes as one pulse centred on the measured edge time, as wide as the
  // bit allows, so both its mean and its first moment match the transistors.
  // Each step takes the pulse's exact share of its interval.
  function automatic real edge_current(real mean, real charge, real at, real t0, real t1);
    real width = 2.0 * ((at < ui - at) ? at : ui - at);
    real start = (t0 > at - width / 2.0) ? t0 : at - width / 2.0;
    real stop  = (t1 < at + width / 2.0) ? t1 : at + width / 2.0;
    return mean - charge / ui
         + ((stop > start) ? charge / width * (stop - start) / (t1 - t0) : 0.0);
  endfunction

  function automatic real load_current(int ffe_code, int pattern, int c, real t0, real t1);
    return edge_current(drv_i[ffe_code][pattern], drv_q[ffe_code][pattern], drv_at[ffe_code],
                        t0, t1)
         + edge_current(ibal_i[c][pattern], ibal_q[c][pattern], ibal_at[c], t0, t1);
  endfunction

  // -------------------------------------------------------------------------
  // Tank
  // -------------------------------------------------------------------------
  //   L di_pkg/dt = vsup - R i_pkg - v_dec
  //   C dv_dec/dt = i_pkg - i_load
  // Semi-implicit Euler at ui / 256: the current first, then the voltage
  // from the new current, which keeps the ringing from growing. While held,
  // the tank rests at the bit's mean current.
  real  i_pkg = 0.0;
  real  v_dec = 0.0;
  logic previous  = 0;
  logic previous2 = 0;

  always @(posedge bit_clk) begin
    int  ffe_code;
    int  pattern;
    int  c;
    real dt;
    real drawn;
    real t0;
    real i;

    ffe_code = $countones(ffe_sel);
    pattern  = 2 * int'(data != previous) + int'(previous != previous2);
    c        = int'(ibal_code[3 * pattern +: 3]);
    dt       = ui / (PHASES * SUBSTEPS);

    if (hold) begin
      i_pkg = drv_i[ffe_code][pattern] + ibal_i[c][pattern];
      v_dec = vsup - r_pkg * i_pkg;
    end
    for (int point = 0; point < PHASES; point++) begin
      drawn = 0.0;
      for (int s = 0; s < SUBSTEPS; s++) begin
        t0     = (point * SUBSTEPS + s) * dt;
        i      = load_current(ffe_code, pattern, c, t0, t0 + dt);
        drawn += i / SUBSTEPS;
        if (!hold) begin
          i_pkg = i_pkg + dt / l_pkg * (vsup - r_pkg * i_pkg - v_dec);
          v_dec = v_dec + dt / c_dec * (i_pkg - i);
        end
      end
      vddd[point]   <= v_dec;
      i_load[point] <= drawn;
    end
    previous  <= data;
    previous2 <= previous;

    assert (ffe_code < FFE_CODES) else $error("tank_rn: FFE code %0d out of range", ffe_code);
    assert (!$isunknown(ibal_code)) else $error("tank_rn: ibal_code unknown");
  end

endmodule
