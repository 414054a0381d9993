# Pad check cases: pad routes PAD_WIDTH um wide with PAD_CUTS Via3 cuts (or routed, PAD_WIRE), supplies of both macros by pads::draw_supplies
source block/pad_routes.tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/bulkrow_site.lef
read_lef lef/bu_esdin_diff.lef
read_lef lef/bu_clamp.lef
read_verilog tests/cases/block/pad_case.v
link_design pad_case
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
initialize_floorplan -site bu_site -die_area {0 0 63.36 79.80} -core_area {1.92 4.20 61.44 75.60}
set esd [$block findInst u_esd]
set clamp [$block findInst u_clamp]
foreach {inst x y} [list $esd 9.12 33.60 $clamp 12.48 4.20] {
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $inst setPlacementStatus FIRM
}
set die [$block getDieArea]

# Three VDD/VSS pairs of TopMetal1 straps where pdngen draws them in the
# block, unless PAD_STRAPS is 0
foreach name {VDD VSS} {
  set net [odb::dbNet_create $block $name]
  $net setSpecial
  $net setSigType [expr {$name eq "VDD" ? "POWER" : "GROUND"}]
  [$esd findITerm $name] connect $net
  [$clamp findITerm $name] connect $net
}
if {$::env(PAD_STRAPS)} {
  foreach name {VDD VSS} xs {{5.96 32.60 59.24} {1.92 28.56 55.20}} {
    set wire [odb::dbSWire_create [$block findNet $name] ROUTED]
    foreach x $xs {
      odb::dbSBox_create $wire [$tech findLayer TopMetal1] [ord::microns_to_dbu $x] [ord::microns_to_dbu 3.98] \
        [ord::microns_to_dbu [expr {$x + 2.2}]] [ord::microns_to_dbu 76.7] STRIPE
    }
  }
}

# Each pad: a Metal4 route of PAD_WIDTH centred on the bar, from the bar's
# lower end to the top edge, one via of PAD_CUTS Via3 cuts in rows of
# eight at the array pitch over the bar, and the block pin
set width [ord::microns_to_dbu $::env(PAD_WIDTH)]
set cuts $::env(PAD_CUTS)
set via [odb::dbVia_create $block PAD_CASE_VIA3]
set size 190
set pitch 480
set rows [expr {($cuts + 7) / 8}]
for {set i 0} {$i < $cuts} {incr i} {
  set x [expr {($i % 8) * $pitch - 7 * $pitch / 2 - $size / 2}]
  set y [expr {($i / 8) * $pitch - ($rows - 1) * $pitch / 2 - $size / 2}]
  odb::dbBox_create $via [$tech findLayer Via3] $x $y [expr {$x + $size}] [expr {$y + $size}]
}
set half_x [expr {7 * $pitch / 2 + $size / 2 + 50}]
set half_y [expr {($rows - 1) * $pitch / 2 + $size / 2 + 50}]
foreach layer {Metal3 Metal4} {
  odb::dbBox_create $via [$tech findLayer $layer] [expr {-$half_x}] [expr {-$half_y}] $half_x $half_y
}
foreach pad {PADP PADN} {
  lassign [lindex [pads::pin_boxes $esd $pad] 0] layer x1 y1 x2 y2
  set net [$block findNet $pad]
  if {$::env(PAD_WIRE) eq "routed"} {
    continue
  }
  $net setSpecial
  set wire [odb::dbSWire_create $net FIXED]
  set centre [expr {($x1 + $x2) / 2}]
  set left [expr {$centre - $width / 2}]
  # PAD_SPLIT (um) draws the route as two pieces that meet end to end there
  if {$::env(PAD_SPLIT) eq ""} {
    odb::dbSBox_create $wire [$tech findLayer Metal4] $left $y1 [expr {$left + $width}] [$die yMax] IOWIRE
  } else {
    set split [ord::microns_to_dbu $::env(PAD_SPLIT)]
    odb::dbSBox_create $wire [$tech findLayer Metal4] $left $y1 [expr {$left + $width}] $split IOWIRE
    odb::dbSBox_create $wire [$tech findLayer Metal4] $left $split [expr {$left + $width}] [$die yMax] IOWIRE
  }
  odb::dbSBox_create $wire $via $centre [expr {($y1 + $y2) / 2}] IOWIRE
  pads::pin $block $pad Metal4 [list $left [expr {[$die yMax] - 1000}] [expr {$left + $width}] [$die yMax]]
}
pads::draw_supplies $block $esd
pads::draw_supplies $block $clamp

# With PAD_WIRE routed, each pad net is regular wiring as a router leaves
# it: one Metal4 wire of the default width from the pin onto the bar, and one
# Via3 of the tech LEF
if {$::env(PAD_WIRE) eq "routed"} {
  set via3 ""
  foreach candidate [$tech getVias] {
    foreach box [$candidate getBoxes] {
      if {[[$box getTechLayer] getName] eq "Via3" && $via3 eq ""} {
        set via3 $candidate
      }
    }
  }
  foreach pad {PADP PADN} {
    lassign [lindex [pads::pin_boxes $esd $pad] 0] layer x1 y1 x2 y2
    set net [$block findNet $pad]
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set encoder [odb::dbWireEncoder]
    $encoder begin [odb::dbWire_create $net]
    $encoder newPath [$tech findLayer Metal3] ROUTED
    $encoder addPoint $x $y
    $encoder addTechVia $via3
    $encoder addPoint $x [expr {[$die yMax] - 500}]
    $encoder end
    pads::pin $block $pad Metal4 [list [expr {$x - 100}] [expr {[$die yMax] - 1000}] [expr {$x + 100}] [$die yMax]]
  }
}

# A net left out, and the clamp left out with PAD_CLAMP 0
if {$::env(PAD_DROP) ne ""} {
  odb::dbNet_destroy [$block findNet $::env(PAD_DROP)]
}
if {!$::env(PAD_CLAMP)} {
  odb::dbInst_destroy $clamp
}
write_db $::env(PAD_OUT)
