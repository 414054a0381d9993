# VBIAS grid of the block, drawn with odb (pdngen cannot strap VBIAS)

# VBIAS feeds gates only, so a 0.30 um strap is enough, and it takes a
# single Metal4 track.
namespace eval vbias {
  variable strap_width 0.30
  variable tap_master bu_tap
  variable tap_count 0
}

proc vbias::dbu {microns} {
  return [ord::microns_to_dbu $microns]
}

proc vbias::layer {name} {
  return [[[ord::get_db] getTech] findLayer $name]
}

# Row segments as {y x1 x2 orient site_width}, after cut_rows
proc vbias::segments {block} {
  set result {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    lappend result [list [$box yMin] [$box xMin] [$box xMax] [$row getOrient] [$row getSpacing]]
  }
  return [lsort -integer -index 1 [lsort -integer -index 0 $result]]
}

proc vbias::macros {block} {
  set result {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] isBlock]} {
      set box [$inst getBBox]
      lappend result [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  return $result
}

# x spans of pdngen's TopMetal1 straps, sorted
proc vbias::topmetal_straps {block} {
  set spans {}
  set top [vbias::layer TopMetal1]
  foreach net [$block getNets] {
    if {![$net isSpecial] || [$net getName] eq "VBIAS"} {
      continue
    }
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {![$box isVia] && [$box getTechLayer] eq $top && [$box getDY] > [$box getDX]} {
          lappend spans [list [$box xMin] [$box xMax]]
        }
      }
    }
  }
  return [lsort -unique -integer -index 0 $spans]
}

proc vbias::nearest_track {tracks x} {
  set best [lindex $tracks 0]
  foreach track $tracks {
    if {abs($track - $x) < abs($best - $x)} {
      set best $track
    }
  }
  return $best
}

# A strap at x keeps clear of pdngen's via stacks, which lie under the
# TopMetal1 straps
proc vbias::strap_is_clear {x straps margin} {
  foreach span $straps {
    if {$x > [lindex $span 0] - $margin && $x < [lindex $span 1] + $margin} {
      return 0
    }
  }
  return 1
}

proc vbias::macro_spans_at {x macros margin} {
  set spans {}
  foreach macro $macros {
    lassign $macro x1 y1 x2 y2
    if {$x > $x1 - $margin && $x < $x2 + $margin} {
      lappend spans [list $y1 $y2]
    }
  }
  return [lsort -integer -index 0 $spans]
}

# The pieces of a strap at x between y1 and y2 that stay off every macro
proc vbias::strap_pieces {x y1 y2 macros margin} {
  set pieces {}
  set start $y1
  foreach span [vbias::macro_spans_at $x $macros $margin] {
    lassign $span low high
    if {$low - $margin > $start} {
      lappend pieces [list $start [expr {$low - $margin}]]
    }
    set start [expr {max($start, $high + $margin)}]
  }
  if {$start < $y2} {
    lappend pieces [list $start $y2]
  }
  return $pieces
}

# Centre of the VBIAS rail in a row of the given orientation, from the tap's LEF
proc vbias::rail_centre {row_y orient} {
  set master [[ord::get_db] findMaster $vbias::tap_master]
  foreach mterm [$master getMTerms] {
    if {[$mterm getName] ne "VBIAS"} {
      continue
    }
    set box [$mterm getBBox]
    set centre [expr {([$box yMin] + [$box yMax]) / 2}]
    if {$orient eq "MX"} {
      return [expr {$row_y + [$master getHeight] - $centre}]
    }
    return [expr {$row_y + $centre}]
  }
  error "VBIAS grid: $vbias::tap_master has no VBIAS pin"
}

proc vbias::covering_instance {block pad} {
  lassign $pad x1 y1 x2 y2
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
      continue
    }
    set iterm [$inst findITerm VBIAS]
    if {$iterm eq "NULL"} {
      continue
    }
    foreach geometry [vbias::iterm_boxes $inst VBIAS] {
      lassign $geometry layer bx1 by1 bx2 by2
      if {$layer eq "Metal2" && $bx1 <= $x1 && $by1 <= $y1 && $bx2 >= $x2 && $by2 >= $y2} {
        return $inst
      }
    }
  }
  return ""
}

# Pin shapes of one terminal in block coordinates, as {layer x1 y1 x2 y2}
proc vbias::iterm_boxes {inst pin} {
  set result {}
  set mterm [[$inst getMaster] findMTerm $pin]
  set transform [$inst getTransform]
  foreach mpin [$mterm getMPins] {
    foreach geometry [$mpin getGeometry] {
      set low [odb::new_Point [$geometry xMin] [$geometry yMin]]
      set high [odb::new_Point [$geometry xMax] [$geometry yMax]]
      $transform apply $low
      $transform apply $high
      lappend result [list [[$geometry getTechLayer] getName] \
        [expr {min([$low getX], [$high getX])}] [expr {min([$low getY], [$high getY])}] \
        [expr {max([$low getX], [$high getX])}] [expr {max([$low getY], [$high getY])}]]
    }
  }
  return $result
}

proc vbias::sites_free {block x1 y x2} {
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
      continue
    }
    set box [$inst getBBox]
    if {[$box xMin] < $x2 && [$box xMax] > $x1 && [$box yMin] <= $y && [$box yMax] > $y} {
      return 0
    }
  }
  return 1
}

# A fixed tap under the strap, so that the stack lands on a VBIAS pin shape
proc vbias::landing_tap {block segment pad} {
  lassign $segment row_y row_x1 row_x2 orient site
  lassign $pad x1 y1 x2 y2
  set master [[ord::get_db] findMaster $vbias::tap_master]
  set width [$master getWidth]
  set first [expr {$row_x1 + (($x2 - $width - $row_x1 + $site - 1) / $site) * $site}]
  for {set left $first} {$left <= $x1} {incr left $site} {
    if {$left < $row_x1 || $left + $width > $row_x2} {
      continue
    }
    if {![vbias::sites_free $block $left $row_y [expr {$left + $width}]]} {
      continue
    }
    set inst [odb::dbInst_create $block $master "vbias_tap_$vbias::tap_count"]
    incr vbias::tap_count
    $inst setOrient $orient
    $inst setLocation $left $row_y
    $inst setPlacementStatus FIRM
    return $inst
  }
  return ""
}

proc vbias::make_via {block name lower cut upper lower_half upper_half} {
  set via [odb::dbVia_create $block $name]
  set cut_half [expr {[[vbias::layer $cut] getWidth] / 2}]
  lassign $lower_half lx ly
  lassign $upper_half ux uy
  odb::dbBox_create $via [vbias::layer $lower] [expr {-$lx}] [expr {-$ly}] $lx $ly
  odb::dbBox_create $via [vbias::layer $cut] [expr {-$cut_half}] [expr {-$cut_half}] $cut_half $cut_half
  odb::dbBox_create $via [vbias::layer $upper] [expr {-$ux}] [expr {-$uy}] $ux $uy
  return $via
}

proc vbias::draw {} {
  set block [ord::get_db_block]
  set net [$block findNet VBIAS]
  if {$net eq "NULL"} {
    error "VBIAS grid: the block has no net VBIAS (add_global_connection first)"
  }
  $net setSpecial
  $net setSigType POWER

  set core [$block getCoreArea]
  set die [$block getDieArea]
  set macros [vbias::macros $block]
  set straps [vbias::topmetal_straps $block]
  set segments [vbias::segments $block]
  set half [expr {[vbias::dbu $vbias::strap_width] / 2}]
  set margin [expr {$half + [[vbias::layer Metal4] getSpacing]}]
  set tracks [[$block findTrackGrid [vbias::layer Metal4]] getGridX]
  if {[llength $straps] == 0} {
    error "VBIAS grid: no TopMetal1 strap found (run pdngen first)"
  }

  # Stack pads. The Metal2 pad (0.29 um) stays inside the 0.30 um rail,
  # the Metal3 pad (0.38 um square) just clears Metal3's least area of
  # 0.144 um2, and the Metal4 pad stays inside the strap.
  set pad2 [vbias::dbu 0.145]
  set pad3 [vbias::dbu 0.19]
  set via2 [vbias::make_via $block VBIAS_VIA2 Metal2 Via2 Metal3 [list $pad2 $pad2] [list $pad3 $pad3]]
  set via3 [vbias::make_via $block VBIAS_VIA3 Metal3 Via3 Metal4 [list $pad2 $pad2] [list $half $pad2]]

  # Straps midway between TopMetal1 straps
  set xs {}
  for {set i 0} {$i + 1 < [llength $straps]} {incr i} {
    set left [lindex $straps $i 1]
    set right [lindex $straps [expr {$i + 1}] 0]
    set x [vbias::nearest_track $tracks [expr {($left + $right) / 2}]]
    if {$x - $half < [$core xMin] || $x + $half > [$core xMax]} {
      continue
    }
    if {[llength [vbias::macro_spans_at $x $macros $margin]] > 0} {
      continue
    }
    if {[vbias::strap_is_clear $x $straps $margin]} {
      lappend xs $x
    }
  }
  set midway [llength $xs]

  # A strap for every segment that none crosses
  foreach segment $segments {
    lassign $segment row_y x1 x2
    set crossed 0
    foreach x $xs {
      if {$x - $pad2 >= $x1 && $x + $pad2 <= $x2} {
        set crossed 1
      }
    }
    if {$crossed} {
      continue
    }
    set best ""
    foreach track $tracks {
      if {$track - $pad2 < $x1 || $track + $pad2 > $x2} {
        continue
      }
      if {![vbias::strap_is_clear $track $straps $margin]} {
        continue
      }
      if {$best eq "" || abs($track - ($x1 + $x2) / 2) < abs($best - ($x1 + $x2) / 2)} {
        set best $track
      }
    }
    if {$best eq ""} {
      error "VBIAS grid: no Metal4 track for a strap over the segment at y [ord::dbu_to_microns $row_y] x [ord::dbu_to_microns $x1]..[ord::dbu_to_microns $x2]"
    }
    lappend xs $best
  }
  set xs [lsort -integer -unique $xs]

  # Straps, cut around macros
  set wire [odb::dbSWire_create $net ROUTED]
  set metal4 [vbias::layer Metal4]
  set pieces {}
  foreach x $xs {
    foreach piece [vbias::strap_pieces $x [$core yMin] [$core yMax] $macros $margin] {
      lassign $piece y1 y2
      odb::dbSBox_create $wire $metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 STRIPE
      lappend pieces [list $x $y1 $y2]
    }
  }

  # Stacks, each on an instance's VBIAS rail
  set stacks 0
  set taps 0
  foreach segment $segments {
    lassign $segment row_y x1 x2 orient
    set y [vbias::rail_centre $row_y $orient]
    foreach piece $pieces {
      lassign $piece x py1 py2
      if {$x - $pad2 < $x1 || $x + $pad2 > $x2 || $y - $pad2 < $py1 || $y + $pad2 > $py2} {
        continue
      }
      set pad [list [expr {$x - $pad2}] [expr {$y - $pad2}] [expr {$x + $pad2}] [expr {$y + $pad2}]]
      if {[vbias::covering_instance $block $pad] eq ""} {
        if {[vbias::landing_tap $block $segment $pad] eq ""} {
          error "VBIAS grid: no room for a landing tap at x [ord::dbu_to_microns $x] in the row at y [ord::dbu_to_microns $row_y]"
        }
        incr taps
      }
      if {[vbias::covering_instance $block $pad] eq ""} {
        error "VBIAS grid: the stack at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $y]) lies on no VBIAS pin"
      }
      odb::dbSBox_create $wire $via2 $x $y NONE
      odb::dbSBox_create $wire $via3 $x $y NONE
      incr stacks
    }
  }

  # Block pin at the die's top edge, on the first strap that reaches it
  set pinned 0
  foreach piece $pieces {
    lassign $piece x y1 y2
    if {$y2 == [$core yMax]} {
      odb::dbSBox_create $wire $metal4 [expr {$x - $half}] $y2 [expr {$x + $half}] [$die yMax] STRIPE
      set term [odb::dbBTerm_create $net VBIAS]
      $term setIoType INOUT
      $term setSigType POWER
      set pin [odb::dbBPin_create $term]
      odb::dbBox_create $pin $metal4 [expr {$x - $half}] [expr {[$die yMax] - 2 * $pad3}] [expr {$x + $half}] [$die yMax]
      $pin setPlacementStatus FIRM
      set pinned 1
      break
    }
  }
  if {!$pinned} {
    error "VBIAS grid: no strap reaches the core's top edge for the block pin"
  }

  puts "VBIAS grid: [llength $xs] straps ($midway midway, [expr {[llength $xs] - $midway}] added), [llength $pieces] strap pieces, $stacks stacks, $taps landing taps"
}
