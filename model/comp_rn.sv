// ---------------------------------------------------------------------------
// comp_rn.sv : StrongARM comparator and SR latch, with offset and noise
// ---------------------------------------------------------------------------
module comp_rn
  import rn_pkg::*;
(
  input  logic      cmp_clk,
  input  real       v_node,
  input  real       v_ref,
  input  real       offset_v,
  input  real       noise_v,
  input  int        seed,
  input  cmp_mode_e mode,
  output logic      q,
  output logic      qb,
  output int        decisions
);

  timeunit 1ps;
  timeprecision 1fs;

  int   noise_state;
  int   seed_taken;
  bit   seeded   = 0;
  int   count    = 0;
  logic latch_q  = 0;
  logic latch_qb = 1;

  assign q         = latch_q;
  assign qb        = latch_qb;
  assign decisions = count;

  // One decision a rising clock edge; the latch holds it while the clock is
  // low, as the SR latch behind a StrongARM does. The noise state is read
  // first and written back nonblocking, because Verilator 5.046 turned a
  // conditionally seeded state into a local that restarted at every
  // decision and froze the noise.
  always @(posedge cmp_clk) begin
    int   state;
    logic above;
    state = (seeded && seed == seed_taken) ? noise_state : seed;
    above = (v_node - v_ref + offset_v + noise_v * gauss(state)) > 0.0;
    noise_state <= state;
    seed_taken  <= seed;
    seeded      <= 1;
    count       <= count + 1;
    case (mode)
      CMP_NORMAL:    begin latch_q <= above;    latch_qb <= !above;   end
      CMP_STUCK0:    begin latch_q <= 0;        latch_qb <= 1;        end
      CMP_STUCK1:    begin latch_q <= 1;        latch_qb <= 0;        end
      CMP_ALTERNATE: begin latch_q <= !latch_q; latch_qb <= latch_q;  end
      default:       begin latch_q <= 0;        latch_qb <= 0;        end
    endcase
  end

  always @(posedge cmp_clk) begin
    assert (!$isunknown(mode)) else $error("comp_rn: mode unknown");
  end

endmodule
