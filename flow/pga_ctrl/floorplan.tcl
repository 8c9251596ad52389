# After the floorplan: the pins and the clock gate placed by hand.
#
# The idle current is the clock gate's clock pin and the wire that brings clk to it (the rest of
# the block stands still once at its code). The gate goes in the lowest row, in the middle, and
# clk enters on the bottom edge straight below its CLK pin, so that wire only crosses the supply
# ring's margin. The logic's other inputs and gain_now (the microcontroller's side) enter on the
# left edge, g[6:0] (the PGA's side) leaves on the right. With every pin placed, the flow skips
# its pin-free global placement.

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set site [expr {round(0.48 * $dbu)}]
set track_y [expr {round(0.42 * $dbu)}]

# the clock gate: lowest row, middle of the core, on the site grid, fixed
set row0 ""
foreach row [$block getRows] {
  set origin [$row getOrigin]
  if {$row0 eq "" || [lindex $origin 1] < [lindex [$row0 getOrigin] 1]} {
    set row0 $row
  }
}
set row_x [lindex [$row0 getOrigin] 0]
set row_y [lindex [$row0 getOrigin] 1]
set icg [$block findInst u_cg.u_icg]
if {$icg eq "NULL" || $icg eq ""} {
  error "pga_ctrl floorplan: no instance u_cg.u_icg (the kit's clock gate) in the netlist"
}
set mid [expr {$row_x + (([$core xMax] - $row_x) / 2 / $site) * $site}]
$icg setOrient [$row0 getOrient]
$icg setLocation $mid $row_y
$icg setPlacementStatus FIRM
puts "pga_ctrl floorplan: u_cg.u_icg at ([expr {$mid / double($dbu)}], [expr {$row_y / double($dbu)}]) um, [$row0 getOrient]"

# clk below the gate's CLK pin (4.68 to 5.13 um into the cell), on a Metal2 track
set clk_x [expr {($mid + round(4.80 * $dbu)) / double($dbu)}]
place_pin -pin_name clk -layer Metal2 -location [list $clk_x 0] -pin_size {0.2 0.72} \
  -force_to_die_boundary

# left and right edges: Metal3, 2.52 um apart (six tracks), centred on the core
proc place_edge {names x} {
  upvar block block dbu dbu core core track_y track_y
  set pitch [expr {6 * $track_y}]
  set n [llength $names]
  set yc [expr {([$core yMin] + [$core yMax]) / 2}]
  set y [expr {(($yc - ($n - 1) * $pitch / 2) / $track_y) * $track_y}]
  foreach name $names {
    place_pin -pin_name $name -layer Metal3 -location [list $x [expr {$y / double($dbu)}]] \
      -pin_size {0.72 0.2} -force_to_die_boundary
    incr y $pitch
  }
}
place_edge {rst_n ld gain_set[0] gain_set[1] gain_set[2] gain_now[0] gain_now[1] gain_now[2]} 0
place_edge {g[0] g[1] g[2] g[3] g[4] g[5] g[6]} [expr {[$die xMax] / double($dbu)}]
