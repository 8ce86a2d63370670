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
# and it puts a tap just inside the endcap of every other row, so some taps land one tap width
# (0.92 um) beside a tap of the next row. Our tap carries no NSDM/PSDM at its rails: two taps corner
# to corner across a shared rail leave their neighbours' implants touching at one point (KLayout
# deck: nsdm.1/.2, psdm.1/.2 on the merged GDS). The row rule (README, "Tap spacing"): taps in
# adjacent rows share x or sit at least 1.30 um (tap width + implant spacing) apart.
# Repair, pass by pass until no pair is left: an endcap (a row's first or last tap) never moves;
# of two inner taps the one in the denser row moves. It moves onto its neighbour's x when that
# place is free in its own row, else away from the neighbour to the first site at least 1.30 um
# from it. Every move shortens the stretch it moves into and lengthens the other by less than
# 1.30 um beside a tap every 6.44 um (dense rows) or beside the endcap, so no stretch passes 14 um.
# tapcell places taps LOCKED; unlock for the move and lock again.
proc unro_move_x { inst x } {
  set status [$inst getPlacementStatus]
  $inst setPlacementStatus PLACED
  $inst setLocation $x [lindex [$inst getLocation] 1]
  $inst setPlacementStatus $status
}

proc unro_tap_rows { master_name } {
  set rows [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] ne $master_name } { continue }
    dict lappend rows [lindex [$inst getLocation] 1] $inst
  }
  return $rows
}

proc unro_x { inst } { return [lindex [$inst getLocation] 0] }

proc unro_is_endcap { inst row } {
  set xs [lmap t $row { unro_x $t }]
  set x [unro_x $inst]
  return [expr { $x == [tcl::mathfunc::min {*}$xs] || $x == [tcl::mathfunc::max {*}$xs] }]
}

# the x where `mover` goes, beside `fixed` of the adjacent row
proc unro_target { mover fixed row min_dx site } {
  set xf [unro_x $fixed]
  set w [[$mover getMaster] getWidth]
  set free 1
  foreach t $row {
    if { $t ne $mover && abs([unro_x $t] - $xf) < $w } { set free 0 }
  }
  if { $free } { return $xf }
  set step [expr { int(ceil(double($min_dx) / $site)) * $site }]
  return [expr { [unro_x $mover] < $xf ? $xf - $step : $xf + $step }]
}

proc unro_fix_tap_corners { master_name min_dx } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set min_dx [expr { round($min_dx * $dbu) }]
  set site [[lindex [[lindex [$block getRows] 0] getSite] 0] getWidth]
  set moved 0
  for { set pass 0 } { $pass < 20 } { incr pass } {
    set rows [unro_tap_rows $master_name]
    set ys [lsort -integer [dict keys $rows]]
    set found 0
    for { set i 0 } { $i + 1 < [llength $ys] } { incr i } {
      set lo [dict get $rows [lindex $ys $i]]
      set hi [dict get $rows [lindex $ys [expr { $i + 1 }]]]
      foreach a $lo {
        foreach b $hi {
          set dx [expr { abs([unro_x $a] - [unro_x $b]) }]
          if { $dx == 0 || $dx >= $min_dx } { continue }
          set ea [unro_is_endcap $a $lo]
          set eb [unro_is_endcap $b $hi]
          if { $ea && $eb } {
            error "unro tapcell: endcaps at x [unro_x $a] and [unro_x $b] in adjacent rows are $dx dbu apart"
          }
          if { $eb || (!$ea && [llength $lo] > [llength $hi]) } {
            unro_move_x $a [unro_target $a $b $lo $min_dx $site]
          } else {
            unro_move_x $b [unro_target $b $a $hi $min_dx $site]
          }
          incr moved
          incr found
        }
      }
    }
    if { $found == 0 } { break }
  }
  # verify: no pair of taps in adjacent rows 0 < dx < min_dx, no two taps of a row overlapping
  set rows [unro_tap_rows $master_name]
  set ys [lsort -integer [dict keys $rows]]
  for { set i 0 } { $i < [llength $ys] } { incr i } {
    set row [lsort -integer [lmap t [dict get $rows [lindex $ys $i]] { unro_x $t }]]
    foreach xa [lrange $row 0 end-1] xb [lrange $row 1 end] {
      if { $xb - $xa < $site } { error "unro tapcell: two taps at x $xa and $xb in row y [lindex $ys $i]" }
    }
    if { $i + 1 == [llength $ys] } { continue }
    foreach xa $row {
      foreach t [dict get $rows [lindex $ys [expr { $i + 1 }]]] {
        set xb [unro_x $t]
        set dx [expr { abs($xa - $xb) }]
        if { $dx != 0 && $dx < $min_dx } {
          error "unro tapcell: taps at x $xa and $xb in adjacent rows are $dx dbu apart"
        }
      }
    }
  }
  puts "unro tapcell: moved $moved taps"
}

unro_fix_tap_corners $::env(TAP_CELL_NAME) 1.30
