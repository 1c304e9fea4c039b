# ---------------------------------------------------------------------------
# pins.tcl : clk2 and d8 on the east edge, toward ser84
# ---------------------------------------------------------------------------
# M4 tracks lie at 12 nm + k 48 nm, and the pins are 18 tracks apart.
set east  [lindex [ord::get_die_area] 2]
set first 6.540
set pitch 0.864

place_pin -pin_name clk2    -layer M4 -location [list $east [expr {$first + 0 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[0]} -layer M4 -location [list $east [expr {$first + 1 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[1]} -layer M4 -location [list $east [expr {$first + 2 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[2]} -layer M4 -location [list $east [expr {$first + 3 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[3]} -layer M4 -location [list $east [expr {$first + 4 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[4]} -layer M4 -location [list $east [expr {$first + 5 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[5]} -layer M4 -location [list $east [expr {$first + 6 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[6]} -layer M4 -location [list $east [expr {$first + 7 * $pitch}]] -force_to_die_boundary
place_pin -pin_name {d8[7]} -layer M4 -location [list $east [expr {$first + 8 * $pitch}]] -force_to_die_boundary
