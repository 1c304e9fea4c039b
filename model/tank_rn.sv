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
  localparam int HISTORIES = 8;
  localparam int IBAL_UNIT = 7;      // code at which the unit shares were measured
  localparam int SUBSTEPS  = 8;      // integration steps a grid point

  // -------------------------------------------------------------------------
  // Package, decoupling and currents
  // -------------------------------------------------------------------------
  // Every current is a shape on the bit's grid of PHASES points. The driver
  // and the balancer's decode draw by the bit's last three transitions,
  // because the post tap's pre-drivers still charge a bit after its edge. Balance units of a
  // pattern draw in its bit and in the bit after, in proportion to the
  // pattern's code: they switch with the driver's legs, 30 to 70 ps after the
  // data reaches dm over the corners, so a third to four fifths of their
  // charge falls in the next bit's window.
  real ui, vsup, l_pkg, r_pkg, c_dec;
  real drv_shape [FFE_CODES][HISTORIES][PHASES];
  real unit_own  [PATTERNS][PHASES];
  real unit_next [PATTERNS][PHASES];
  real g_load    [FFE_CODES];
  bit  supplied;

  // A parameter file without the supply part (bench/supply.py) leaves vddd
  // at vsup and draws no current. Any part of it present asks for all of it.
  function automatic bit supply_given();
    string key;
    params_file::load();
    if (params_file::entries.first(key) != 0)
      do
        if (key.substr(0, 4) == "tank_" || key.substr(0, 9) == "drv_shape_"
            || key.substr(0, 9) == "ibal_unit_")
          return 1;
      while (params_file::entries.next(key) != 0);
    return 0;
  endfunction

  function automatic string pattern_name(int p);
    return $sformatf("%0d%0d", p / 2, p % 2);
  endfunction

  function automatic string history_name(int h);
    return $sformatf("%0d%0d%0d", h / 4, h / 2 % 2, h % 2);
  endfunction

  initial begin
    ui       = param("ui");
    vsup     = param("vddd");
    supplied = supply_given();
    if (supplied) begin
      l_pkg = param("tank_l");
      r_pkg = param("tank_r");
      c_dec = param("tank_c");
      if (!(l_pkg > 0.0 && r_pkg > 0.0 && c_dec > 0.0))
        $fatal(1, "tank_rn: tank_l, tank_r and tank_c must be positive");
      for (int h = 0; h < HISTORIES; h++)
        for (int k = 0; k < FFE_CODES; k++)
          for (int j = 0; j < PHASES; j++)
            drv_shape[k][h][j] = param({"drv_shape_", history_name(h)}, k * PHASES + j);
      for (int k = 0; k < FFE_CODES; k++) begin
        g_load[k] = 0.0;
        for (int h = 0; h < HISTORIES; h++)
          for (int j = 0; j < PHASES; j++)
            g_load[k] += drv_shape[k][h][j] / (HISTORIES * PHASES * vsup);
      end
      for (int p = 0; p < PATTERNS; p++)
        for (int j = 0; j < PHASES; j++) begin
          unit_own[p][j]  = param({"ibal_unit_", pattern_name(p)}, j);
          unit_next[p][j] = param({"ibal_unit_", pattern_name(p)}, PHASES + j);
        end
    end
  end

  // -------------------------------------------------------------------------
  // Load current
  // -------------------------------------------------------------------------
  function automatic real load_current(int ffe_code, int history, int code, int previous_pattern,
                                       int code_before, int point);
    return drv_shape[ffe_code][history][point]
         + real'(code) / IBAL_UNIT * unit_own[history / 2][point]
         + real'(code_before) / IBAL_UNIT * unit_next[previous_pattern][point];
  endfunction

  // -------------------------------------------------------------------------
  // Tank
  // -------------------------------------------------------------------------
  //   L di_pkg/dt = vsup - R i_pkg - v_dec
  //   C dv_dec/dt = i_pkg - i_load - G (v_dec - vsup)
  // The driver's legs and pre-drivers draw in proportion to vddd, so the
  // load also acts as a conductance G, its mean current over vsup, which damps
  // the tank. G takes the driver's mean at the FFE code only, so that vddd
  // stays linear in the ibal codes for choose_ibal's superposition.
  // Semi-implicit Euler at ui / 256: the current first, then the voltage
  // from the new current, which keeps the ringing from growing. While held,
  // the tank rests at the bit's mean current.
  real  i_pkg = 0.0;
  real  v_dec = 0.0;
  logic previous  = 0;
  logic previous2 = 0;
  logic previous3 = 0;
  int   pattern_before = 0;
  int   code_before    = 0;

  always @(posedge bit_clk) begin
    int  ffe_code;
    int  history;
    int  pattern;
    int  code;
    real dt;
    real i;
    real mean;

    ffe_code = $countones(ffe_sel);
    history  = 4 * int'(data != previous) + 2 * int'(previous != previous2)
             + int'(previous2 != previous3);
    pattern  = history / 2;
    code     = int'(ibal_code[3 * pattern +: 3]);
    dt       = ui / (PHASES * SUBSTEPS);

    if (hold && supplied) begin
      mean = 0.0;
      for (int point = 0; point < PHASES; point++)
        mean += load_current(ffe_code, history, code, pattern_before, code_before, point) / PHASES;
      v_dec = vsup - r_pkg * mean / (1.0 + r_pkg * g_load[ffe_code]);
      i_pkg = (vsup - v_dec) / r_pkg;
    end
    for (int point = 0; point < PHASES; point++) begin
      i = supplied ? load_current(ffe_code, history, code, pattern_before, code_before, point)
                   : 0.0;
      if (supplied && !hold)
        for (int s = 0; s < SUBSTEPS; s++) begin
          i_pkg = i_pkg + dt / l_pkg * (vsup - r_pkg * i_pkg - v_dec);
          v_dec = v_dec + dt / c_dec * (i_pkg - i - g_load[ffe_code] * (v_dec - vsup));
        end
      vddd[point]   <= supplied ? v_dec : vsup;
      i_load[point] <= i;
    end
    previous       <= data;
    previous2      <= previous;
    previous3      <= previous2;
    pattern_before <= pattern;
    code_before    <= code;

    assert (ffe_code < FFE_CODES) else $error("tank_rn: FFE code %0d out of range", ffe_code);
    // Under two-state Verilator an X or Z never reaches here, so this check
    // cannot fire; the logic's ibal_code is checked for unknowns in Icarus
    // by bench/logic_reset.py.
    assert (!$isunknown(ibal_code)) else $error("tank_rn: ibal_code unknown");
  end

endmodule
