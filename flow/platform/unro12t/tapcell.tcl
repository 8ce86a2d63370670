# Well taps for unro12t: the cells carry no taps, so tapcell places unro12t_tap.
#
# tapcell puts one tap every 2 x distance in a row and offsets odd rows by distance (a
# checkerboard). tap_distance.tcl, written at assembly from unro.tech.row.TAP_SPACING (14 um) and the
# tap's width, sets the distance so that tap-free stretches are exactly 14 um, inside the kit's
# latch-up reach (LU.2/LU.3, 15 um) and wide enough for the widest cell (tdcff_x1, 13.34 um).
# tapcell starts odd rows at 2 x distance: a stretch from the row start longer than 14 um. The tap
# is also the endcap, so every row starts and ends with a tap and no stretch exceeds 14 um.
source [file join [file dirname [info script]] tap_distance.tcl]
tapcell \
  -distance $unro_tap_distance \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"

# tapcell also fills the bottom and top rows at half the pitch (6.44 um here) from another origin,
# so some of their taps land one tap width (0.92 um) beside a tap of the next row. Our tap carries
# no NSDM/PSDM at its rails: two taps corner to corner across a shared rail leave their
# neighbours' implants touching at one point (KLayout deck: nsdm.1/.2, psdm.1/.2 on the merged
# GDS). The row rule (README, "Tap spacing"): taps in adjacent rows share x or sit at least
# 1.30 um (tap width + implant spacing) apart. Move the tap of the denser row onto the x of its
# neighbour; the shift is below 1.30 um and the dense rows have taps every 6.44 um, so spacing holds.
# tapcell places taps LOCKED; unlock for the move and lock again.
proc unro_move_x { inst x } {
  set status [$inst getPlacementStatus]
  $inst setPlacementStatus PLACED
  $inst setLocation $x [lindex [$inst getLocation] 1]
  $inst setPlacementStatus $status
}

proc unro_fix_tap_corners { master_name min_dx } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set min_dx [expr { round($min_dx * $dbu) }]
  set rows [dict create]
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne $master_name } { continue }
    dict lappend rows [lindex [$inst getLocation] 1] $inst
  }
  set ys [lsort -integer [dict keys $rows]]
  set moved 0
  for { set i 0 } { $i + 1 < [llength $ys] } { incr i } {
    set lo [dict get $rows [lindex $ys $i]]
    set hi [dict get $rows [lindex $ys [expr { $i + 1 }]]]
    foreach a $lo {
      foreach b $hi {
        set xa [lindex [$a getLocation] 0]
        set xb [lindex [$b getLocation] 0]
        set dx [expr { abs($xa - $xb) }]
        if { $dx == 0 || $dx >= $min_dx } { continue }
        if { [llength $lo] > [llength $hi] } {
          unro_move_x $a $xb
        } else {
          unro_move_x $b $xa
        }
        incr moved
      }
    }
  }
  # verify: no pair of taps in adjacent rows 0 < dx < min_dx
  set rows [dict create]
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne $master_name } { continue }
    dict lappend rows [lindex [$inst getLocation] 1] [lindex [$inst getLocation] 0]
  }
  for { set i 0 } { $i + 1 < [llength $ys] } { incr i } {
    foreach xa [dict get $rows [lindex $ys $i]] {
      foreach xb [dict get $rows [lindex $ys [expr { $i + 1 }]]] {
        set dx [expr { abs($xa - $xb) }]
        if { $dx != 0 && $dx < $min_dx } {
          error "unro tapcell: taps at x $xa and $xb in adjacent rows are $dx dbu apart"
        }
      }
    }
  }
  puts "unro tapcell: moved $moved taps onto their neighbour row's x"
}

unro_fix_tap_corners $::env(TAP_CELL_NAME) 1.30
