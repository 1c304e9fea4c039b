// ---------------------------------------------------------------------------
// rep_rn.sv : PU and PD replica nodes against code
// ---------------------------------------------------------------------------
module rep_rn
  import rn_pkg::*;
(
  input  logic       rep_sel,
  input  logic [6:0] rep_pcode,
  input  logic [6:0] rep_ncode,
  input  real        shift_pu_v,
  input  real        shift_pd_v,
  output real        v_node,
  output real        v_ref
);

  timeunit 1ps;
  timeprecision 1fs;

  // -------------------------------------------------------------------------
  // Replica resistances
  // -------------------------------------------------------------------------
  // The PD midpoint was measured with the PU copy at one code only. Each
  // replica is taken as a linear resistor at its measured bias, so the
  // midpoint for another PU copy code follows from the divider
  //   vdd - r_pu - rmid/2 - midpoint - rmid/2 - r_pd - ground.
  // The bias moves by a few mV over the codes used, and the triode
  // resistance moves with it only in second order.
  real vdd, rref, rmid;
  real pu_ref, pd_ref;
  real r_pu [CODES];
  real r_pd [CODES];

  initial begin
    real copy, v_pu, v_mid;
    int  copy_code;

    vdd    = param("vddd");
    rref   = param("rep_rref");
    rmid   = param("rep_rmid");
    pu_ref = param("rep_pu_ref");
    pd_ref = param("rep_pd_ref");
    copy   = param("rep_pd_pcode");
    if (copy != real'(int'(copy)) || copy < 0 || copy >= CODES)
      $fatal(1, "rep_rn: rep_pd_pcode = %g is not a code", copy);
    copy_code = int'(copy);

    for (int c = 0; c < CODES; c++) begin
      v_pu = param("rep_pu", c);
      if (!(v_pu > 0.0 && v_pu < vdd))
        $fatal(1, "rep_rn: rep_pu %0d = %g V lies outside the supply", c, v_pu);
      r_pu[c] = rref * (vdd - v_pu) / v_pu;
    end
    for (int c = 0; c < CODES; c++) begin
      v_mid = param("rep_pd", c);
      if (!(v_mid > 0.0 && v_mid < vdd))
        $fatal(1, "rep_rn: rep_pd %0d = %g V lies outside the supply", c, v_mid);
      r_pd[c] = (v_mid * (r_pu[copy_code] + rmid) - vdd * rmid / 2.0) / (vdd - v_mid);
      if (!(r_pd[c] > 0.0))
        $fatal(1, "rep_rn: rep_pd %0d = %g V gives no positive PD resistance", c, v_mid);
    end
  end

  function automatic real pu_node(int pcode);
    return vdd * rref / (rref + r_pu[pcode]);
  endfunction

  function automatic real pd_node(int pcode, int ncode);
    return vdd * (r_pd[ncode] + rmid / 2.0) / (r_pu[pcode] + rmid + r_pd[ncode]);
  endfunction

  // -------------------------------------------------------------------------
  // Node at the comparator
  // -------------------------------------------------------------------------
  always_comb begin
    if (rep_sel) begin
      v_node = pd_node(int'(rep_pcode), int'(rep_ncode)) + shift_pd_v;
      v_ref  = pd_ref;
    end else begin
      v_node = pu_node(int'(rep_pcode)) + shift_pu_v;
      v_ref  = pu_ref;
    end
  end

endmodule
