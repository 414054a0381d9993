# Fixed ESD wiring of the block: PADP and PADN pad routes, the supplies of bu_esdin_diff and bu_clamp onto the grid

namespace eval pads {
  # The receiver's branch carries no strike current, so one track will do.
  variable receiver_width 0.30
  variable pin_depth 1.00
  variable clearance 0.60
  variable shortest_bus 10.0

  # cut layer: metal below, metal above, cut width, spacing inside an array,
  # enclosure below, enclosure above (um). SG13G2 Layout Rules, sections 5.20
  # (Vn.a, Vn.b1, Vn.c1) and 5.21 (TV1.a to TV1.d).
  variable cut_rules {
    Via3 {Metal3 Metal4 0.19 0.29 0.05 0.05}
    Via4 {Metal4 Metal5 0.19 0.29 0.05 0.05}
    TopVia1 {Metal5 TopMetal1 0.42 0.42 0.10 0.42}
  }
  # TM1.b, and how far a TopMetal1 plate reaches past its bus on either side
  variable top_space 1.64
  variable top_reach 0.32
  variable grid 0.005
}

proc pads::dbu {microns} {
  return [ord::microns_to_dbu $microns]
}

proc pads::layer {name} {
  return [[[ord::get_db] getTech] findLayer $name]
}

proc pads::overlap {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  set x1 [expr {max($ax1, $bx1)}]
  set y1 [expr {max($ay1, $by1)}]
  set x2 [expr {min($ax2, $bx2)}]
  set y2 [expr {min($ay2, $by2)}]
  if {$x1 >= $x2 || $y1 >= $y2} {
    return ""
  }
  return [list $x1 $y1 $x2 $y2]
}

proc pads::grow {box dx dy} {
  lassign $box x1 y1 x2 y2
  return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc pads::horizontal {box} {
  lassign $box x1 y1 x2 y2
  return [expr {$x2 - $x1 >= $y2 - $y1}]
}

# A box minus every keep-out that crosses it, cut along its long axis only;
# pieces shorter than the shortest allowed are dropped
proc pads::subtract {box keepouts shortest} {
  lassign $box x1 y1 x2 y2
  set along [pads::horizontal $box]
  set spans [list [expr {$along ? [list $x1 $x2] : [list $y1 $y2]}]]
  foreach keepout $keepouts {
    if {[pads::overlap $box $keepout] eq ""} {
      continue
    }
    lassign $keepout kx1 ky1 kx2 ky2
    set low [expr {$along ? $kx1 : $ky1}]
    set high [expr {$along ? $kx2 : $ky2}]
    set next {}
    foreach span $spans {
      lassign $span a b
      if {$low > $a} {
        lappend next [list $a [expr {min($b, $low)}]]
      }
      if {$high < $b} {
        lappend next [list [expr {max($a, $high)}] $b]
      }
    }
    set spans $next
  }
  set pieces {}
  foreach span $spans {
    lassign $span a b
    if {$b - $a < $shortest} {
      continue
    }
    lappend pieces [expr {$along ? [list $a $y1 $b $y2] : [list $x1 $a $x2 $b]}]
  }
  return $pieces
}

# Boxes of every other net's special wiring and block pins on one layer, as
# {x1 y1 x2 y2}. A via counts with its whole outline.
proc pads::foreign_boxes {block net_name layer_name} {
  set boxes {}
  foreach net [$block getNets] {
    if {[$net getName] eq $net_name} {
      continue
    }
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {[$box isVia]} {
          set via [$box getBlockVia]
          if {$via eq "NULL"} {
            set via [$box getTechVia]
          }
          set layers {}
          foreach part [$via getBoxes] {
            lappend layers [[$part getTechLayer] getName]
          }
          if {$layer_name ni $layers} {
            continue
          }
        } elseif {[[$box getTechLayer] getName] ne $layer_name} {
          continue
        }
        lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
    foreach term [$net getBTerms] {
      foreach pin [$term getBPins] {
        foreach box [$pin getBoxes] {
          if {[[$box getTechLayer] getName] eq $layer_name} {
            lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
          }
        }
      }
    }
  }
  return $boxes
}

# Same-net special wires of one shape type on one layer (pdngen's straps)
proc pads::own_boxes {net layer_name shape} {
  set boxes {}
  foreach wire [$net getSWires] {
    foreach box [$wire getWires] {
      if {![$box isVia] && [[$box getTechLayer] getName] eq $layer_name
          && [$box getWireShapeType] eq $shape} {
        lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  return $boxes
}

# Pin boxes of an instance's terminal in block coordinates, by the walk that
# the VBIAS grid has
if {[info commands vbias::iterm_boxes] eq ""} {
  source [file join [file dirname [info script]] vbias_grid.tcl]
}
interp alias {} pads::pin_boxes {} vbias::iterm_boxes

proc pads::snap {value} {
  set step [pads::dbu $pads::grid]
  return [expr {int(floor(double($value) / $step)) * $step}]
}

# The largest cut array that fits where the metal below and the metal above
# overlap, each with its enclosure, placed on one special wire. With apart,
# the array keeps half its spacing from the edges of its region as well, so
# that arrays in abutting regions stay an array's spacing apart. Returns the
# cut count.
proc pads::cut_array {block wire cut lower upper apart shape} {
  lassign [dict get $pads::cut_rules $cut] lower_name upper_name width space enclosure_low enclosure_high
  set width [pads::dbu $width]
  set pitch [expr {$width + [pads::dbu $space]}]
  set margin [expr {$apart ? [pads::dbu $space] / 2 : 0}]
  set region [pads::overlap [pads::grow $lower [expr {-[pads::dbu $enclosure_low] - $margin}] \
                                                [expr {-[pads::dbu $enclosure_low] - $margin}]] \
                            [pads::grow $upper [expr {-[pads::dbu $enclosure_high] - $margin}] \
                                                [expr {-[pads::dbu $enclosure_high] - $margin}]]]
  if {$region eq ""} {
    return 0
  }
  lassign $region x1 y1 x2 y2
  set columns [expr {($x2 - $x1 - $width) / $pitch + 1}]
  set rows [expr {($y2 - $y1 - $width) / $pitch + 1}]
  if {$x2 - $x1 < $width || $y2 - $y1 < $width || $columns < 1 || $rows < 1} {
    return 0
  }

  # One block via per array shape, centred on its origin
  set span_x [expr {($columns - 1) * $pitch + $width}]
  set span_y [expr {($rows - 1) * $pitch + $width}]
  set name "PAD_${cut}_${columns}x${rows}"
  set via [$block findVia $name]
  if {$via eq "NULL"} {
    set via [odb::dbVia_create $block $name]
    set left [expr {-$span_x / 2}]
    set bottom [expr {-$span_y / 2}]
    foreach {layer enclosure} [list $lower_name $enclosure_low $upper_name $enclosure_high] {
      set grow [pads::dbu $enclosure]
      odb::dbBox_create $via [pads::layer $layer] [expr {$left - $grow}] [expr {$bottom - $grow}] \
        [expr {$left + $span_x + $grow}] [expr {$bottom + $span_y + $grow}]
    }
    for {set row 0} {$row < $rows} {incr row} {
      for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$left + $column * $pitch}]
        set cy [expr {$bottom + $row * $pitch}]
        odb::dbBox_create $via [pads::layer $cut] $cx $cy [expr {$cx + $width}] [expr {$cy + $width}]
      }
    }
  }
  set x [pads::snap [expr {($x1 + $x2) / 2}]]
  set y [pads::snap [expr {($y1 + $y2) / 2}]]
  odb::dbSBox_create $wire $via $x $y $shape
  return [expr {$columns * $rows}]
}

# One box as the pin of a block port
proc pads::pin {block name layer box} {
  lassign $box x1 y1 x2 y2
  set term [$block findBTerm $name]
  if {$term eq "NULL"} {
    error "pad routes: no port $name"
  }
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin [pads::layer $layer] $x1 $y1 $x2 $y2
  $pin setPlacementStatus FIRM
}

# PADP and PADN: a Metal4 route as wide as the macro's pad bar from the pad
# pin on the top edge down the whole bar, one Via3 array over the bar, and a
# narrow Metal4 branch from the bar's lower end to the receiver's pin on the
# bottom edge. The nets become special, so the router leaves them alone.
proc pads::draw_routes {block inst pairs} {
  set die [$block getDieArea]
  set metal4 [pads::layer Metal4]
  set depth [pads::dbu $pads::pin_depth]
  set half_branch [expr {[pads::dbu $pads::receiver_width] / 2}]
  foreach {pad receiver} $pairs {
    set net [$block findNet $pad]
    if {$net eq "NULL"} {
      error "pad routes: no net $pad"
    }
    set bars [pads::pin_boxes $inst $pad]
    if {[llength $bars] != 1 || [lindex $bars 0 0] ne "Metal3"} {
      error "pad routes: [$inst getName]/$pad is not one Metal3 bar"
    }
    lassign [lindex $bars 0] layer bx1 by1 bx2 by2
    $net setSpecial
    set wire [odb::dbSWire_create $net FIXED]

    set route [list $bx1 $by1 $bx2 [$die yMax]]
    odb::dbSBox_create $wire $metal4 {*}$route IOWIRE
    set cuts [pads::cut_array $block $wire Via3 [list $bx1 $by1 $bx2 $by2] $route 0 IOWIRE]
    pads::pin $block $pad Metal4 [list $bx1 [expr {[$die yMax] - $depth}] $bx2 [$die yMax]]

    # The branch only abuts the route, so that it shares no metal with the
    # via array above.
    set centre [pads::snap [expr {($bx1 + $bx2) / 2}]]
    set branch [list [expr {$centre - $half_branch}] [$die yMin] [expr {$centre + $half_branch}] $by1]
    odb::dbSBox_create $wire $metal4 {*}$branch IOWIRE
    pads::pin $block $receiver Metal4 [list [lindex $branch 0] [$die yMin] [lindex $branch 2] \
                                      [expr {[$die yMin] + $depth}]]
    puts [format "pad routes: %s %.3f um wide on Metal4, %d Via3 cuts onto the bar, branch to %s" \
            $pad [ord::dbu_to_microns [expr {$bx2 - $bx1}]] $cuts $receiver]
  }
}

# A macro's supplies onto the grid (bu_esdin_diff, bu_clamp). Its horizontal
# Metal3 buses of VDD (top) and VSS (bottom) each get Metal4 and Metal5 over
# them with full Via3 and Via4 arrays, and TopMetal1 plates with TopVia1
# arrays that join the net's TopMetal1 straps. Metal4 keeps clear of the pad
# routes and their branches, and TopMetal1 of the other net's straps and
# plates. pdngen's own via stacks must not be there.
proc pads::draw_supplies {block inst} {
  set shortest [pads::dbu $pads::shortest_bus]
  set clearance [pads::dbu $pads::clearance]
  set top_space [pads::dbu $pads::top_space]
  set reach [pads::dbu $pads::top_reach]
  foreach name {VDD VSS} {
    set net [$block findNet $name]
    set wire [odb::dbSWire_create $net FIXED]
    set straps [pads::own_boxes $net TopMetal1 STRIPE]
    set keep4 {}
    foreach box [pads::foreign_boxes $block $name Metal4] {
      lappend keep4 [pads::grow $box $clearance $clearance]
    }
    set keep_top {}
    foreach box [pads::foreign_boxes $block $name TopMetal1] {
      lappend keep_top [pads::grow $box $top_space $top_space]
    }
    set counts [dict create Via3 0 Via4 0 TopVia1 0]
    foreach pin [pads::pin_boxes $inst $name] {
      lassign $pin layer x1 y1 x2 y2
      set bus [list $x1 $y1 $x2 $y2]
      if {$layer ne "Metal3" || $x2 - $x1 < $shortest || ![pads::horizontal $bus]} {
        continue
      }
      odb::dbSBox_create $wire [pads::layer Metal5] {*}$bus BLOCKWIRE
      foreach piece [pads::subtract $bus $keep4 [pads::dbu 1.0]] {
        odb::dbSBox_create $wire [pads::layer Metal4] {*}$piece BLOCKWIRE
        dict incr counts Via3 [pads::cut_array $block $wire Via3 $bus $piece 1 BLOCKWIRE]
        dict incr counts Via4 [pads::cut_array $block $wire Via4 $piece $bus 1 BLOCKWIRE]
      }
      foreach plate [pads::subtract [pads::grow $bus 0 $reach] $keep_top $shortest] {
        set plate [pads::join_strap $plate $straps $keep_top]
        if {$plate eq ""} {
          continue
        }
        odb::dbSBox_create $wire [pads::layer TopMetal1] {*}$plate BLOCKWIRE
        dict incr counts TopVia1 [pads::cut_array $block $wire TopVia1 $bus $plate 1 BLOCKWIRE]
      }
    }
    puts "macro supplies: [$inst getName]/$name [dict get $counts Via3] Via3, [dict get $counts Via4] Via4,\
      [dict get $counts TopVia1] TopVia1 cuts"
  }
}

# A TopMetal1 plate as it stands if it overlaps one of its net's straps,
# else stretched along its length onto the nearest strap that it can reach
# clear of every keep-out; "" if none
proc pads::join_strap {plate straps keepouts} {
  foreach strap $straps {
    if {[pads::overlap $plate $strap] ne ""} {
      return $plate
    }
  }
  lassign $plate x1 y1 x2 y2
  set best ""
  foreach strap $straps {
    lassign $strap sx1 sy1 sx2 sy2
    if {$sy1 > $y1 || $sy2 < $y2} {
      continue
    }
    set stretched [list [expr {min($x1, $sx1)}] $y1 [expr {max($x2, $sx2)}] $y2]
    set clear 1
    foreach keepout $keepouts {
      if {[pads::overlap $stretched $keepout] ne ""} {
        set clear 0
      }
    }
    if {$clear && ($best eq "" || [lindex $stretched 2] - [lindex $stretched 0]
                   < [lindex $best 2] - [lindex $best 0])} {
      set best $stretched
    }
  }
  return $best
}

# OpenRCX extracts regular wiring only. The pad nets are special, so their
# boxes are copied into regular wiring, each box a path of its own width
# (non-default rules), and the nets are no longer special. Only timing does
# this, on a database that it does not write back.
proc pads::as_regular_wiring {block names} {
  foreach name $names {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
      error "pad routes: no net $name"
    }
    set boxes {}
    set vias {}
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {[$box isVia]} {
          lappend vias [list [$box getBlockVia] [expr {([$box xMin] + [$box xMax]) / 2}] \
                          [expr {([$box yMin] + [$box yMax]) / 2}]]
        } else {
          lappend boxes [list [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
      }
      odb::dbSWire_destroy $wire
    }
    if {[llength $boxes] == 0} {
      error "pad routes: net $name has no special wiring"
    }
    $net clearSpecial
    set encoder [odb::dbWireEncoder]
    $encoder begin [odb::dbWire_create $net]
    foreach box $boxes {
      lassign $box layer x1 y1 x2 y2
      set width [expr {min($x2 - $x1, $y2 - $y1)}]
      set name_of_rule "PAD_[$layer getName]_$width"
      set rule [$block findNonDefaultRule $name_of_rule]
      if {$rule eq "NULL"} {
        set rule [odb::dbTechNonDefaultRule_create $block $name_of_rule]
        set layer_rule [odb::dbTechLayerRule_create $rule $layer]
        $layer_rule setWidth $width
        $layer_rule setSpacing [$layer getSpacing]
      }
      $encoder newPath $layer ROUTED [$rule getLayerRule $layer]
      if {$x2 - $x1 <= $y2 - $y1} {
        set x [expr {($x1 + $x2) / 2}]
        $encoder addPoint $x [expr {$y1 + $width / 2}]
        $encoder addPoint $x [expr {$y2 - $width / 2}]
      } else {
        set y [expr {($y1 + $y2) / 2}]
        $encoder addPoint [expr {$x1 + $width / 2}] $y
        $encoder addPoint [expr {$x2 - $width / 2}] $y
      }
    }
    foreach via $vias {
      lassign $via block_via x y
      $encoder newPath [$block_via getBottomLayer] ROUTED
      $encoder addPoint $x $y
      $encoder addVia $block_via
    }
    $encoder end
  }
}
