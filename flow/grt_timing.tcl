# ---------------------------------------------------------------------------
# grt_timing.tcl : setup slack of the globally routed logic at each corner
# ---------------------------------------------------------------------------
# Run by the flow's `run` target after the global route. The parasitics are
# the global route's estimate, as the flow's own repair after that stage uses.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_1_grt.odb 5_1_grt.sdc
set_propagated_clock [all_clocks]
if { ![grt::have_routes] } {
  error "5_1_grt.odb holds no global routes"
}
estimate_parasitics -global_routing
set_cmd_units -time ps
foreach corner $::env(CORNERS) {
  puts "grt_setup_slack_${corner}_ps = [format %.2f [worst_slack -corner $corner -max]]"
}
