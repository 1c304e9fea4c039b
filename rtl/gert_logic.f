// ---------------------------------------------------------------------------
// gert_logic.f : logic sources in compile order
// ---------------------------------------------------------------------------
rtl/gert_pkg.sv
rtl/prbs.sv
rtl/ser16to8.sv
rtl/regs.sv
rtl/zcal.sv
rtl/seq.sv
rtl/gert_logic.sv
