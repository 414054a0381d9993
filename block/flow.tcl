# rx_input from netlist to routed block, run from the project root
set kit $::env(PDK_ROOT)/ihp-sg13g2
set out build/block
file mkdir $out
set_thread_count [exec nproc]
source block/vbias_grid.tcl
source block/pad_routes.tcl

# Views: the kit's tech LEF as it is, then ours
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/bulkrow_site.lef
foreach lef [lsort [glob lef/bu_*.lef]] {
  read_lef $lef
}
read_verilog block/rx_input.v
link_design rx_input
set block [ord::get_db_block]

# Row template numbers
lassign [exec python3 -c {import template as t; print(*(round(v, 4) for v in (t.SITE_W, t.HEIGHT,
  t.RAIL_W, t.M1_PITCH, t.M1_OFFSET, t.M2_PITCH, t.M2_OFFSET, t.TAP_INTERVAL)))}] \
  site_width row_height rail_width m1_pitch m1_offset m2_pitch m2_offset tap_interval

# Floorplan in sites and rows. The rows on each side of the ESD cell are a
# column of 13 sites, wide enough for a VDD/VSS pair of TopMetal1 straps
# (2 x 2.2 um and 1.84 um between them). The clamp stands below the ESD
# cell, centred in its column of sites, so that the pad routes from the top
# edge stay off it and the strap pair over the ESD cell crosses it too. A
# full row between the two macros keeps the clamp's VDD plates 1.64 um
# (TM1.b) from the ESD cell's VSS plates.
set column_sites 13
set halo_sites 2
set gap_rows 1
set esd [$block findInst u_esd]
set clamp [$block findInst u_clamp]
proc sites_of {inst site_width} {
  return [expr {round([ord::dbu_to_microns [[$inst getMaster] getWidth]] / $site_width)}]
}
proc rows_of {inst row_height} {
  return [expr {round([ord::dbu_to_microns [[$inst getMaster] getHeight]] / $row_height)}]
}
set esd_sites [sites_of $esd $site_width]
set esd_rows [rows_of $esd $row_height]
set clamp_sites [sites_of $clamp $site_width]
set clamp_rows [rows_of $clamp $row_height]
if {$clamp_sites > $esd_sites} {
  error "floorplan: u_clamp ($clamp_sites sites) is wider than u_esd ($esd_sites sites)"
}
set core_sites [expr {2 * ($column_sites + $halo_sites) + $esd_sites}]
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {($clamp_rows + $gap_rows + $esd_rows) * $row_height}]
set margin_x [expr {4 * $site_width}]
set margin_y $row_height
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site bu_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
puts [format "floorplan: die %.2f x %.2f um" $die_width $die_height]

# The clock pins keep to the rows from the full row up, beside the ESD
# cell, so that the lanes do not stretch over the clamp's band
set rows_y [expr {$margin_y + $clamp_rows * $row_height}]
set rows_height [expr {($gap_rows + $esd_rows) * $row_height}]

# Tracks as the row template states (Metal1, Metal2); Metal3 to Metal5 on
# the same grid, TopMetal as the kit's tech LEF has them
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch -y_offset $m1_offset -y_pitch $m1_pitch
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# Macros, fixed: the clamp in the bottom rows, the ESD cell in the top rows
set esd_x [expr {$margin_x + ($column_sites + $halo_sites) * $site_width}]
set esd_y [expr {$rows_y + $gap_rows * $row_height}]
set clamp_x [expr {$esd_x + (($esd_sites - $clamp_sites) / 2) * $site_width}]
set clamp_y $margin_y
foreach {inst x y} [list $esd $esd_x $esd_y $clamp $clamp_x $clamp_y] {
  $inst setOrient R0
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $inst setPlacementStatus FIRM
  puts [format "macro: %s %s at (%.2f, %.2f) um, %.2f x %.2f um" [$inst getName] [[$inst getMaster] getName] \
    $x $y [ord::dbu_to_microns [[$inst getMaster] getWidth]] [ord::dbu_to_microns [[$inst getMaster] getHeight]]]
}

# Taps and row ends. tapcell's distance is half the in-row pitch
# (checkerboard), so half the template's interval gives a tap every 28.8 um
# in each row, staggered by 14.4. A cell's P+ Activ lies 0.18 from its
# side, and only a neighbour's NWell gives it the 0.31 of NW.c, so every
# row ends in a bu_fill1.
set halo [expr {$halo_sites * $site_width}]
tapcell -distance [expr {$tap_interval / 2}] -tapcell_master bu_tap -endcap_master bu_fill1 \
  -halo_width_x $halo -halo_width_y 0

# tapcell starts each row 14.4 or 28.8 um in, so it leaves the segments
# beside the macros bare (6.24 um beside the ESD cell, 9.60 um beside the
# clamp); each gets one tap in its middle.
set tap_master [[ord::get_db] findMaster bu_tap]
set extra_taps 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set tapped 0
  foreach inst [$block getInsts] {
    set ibox [$inst getBBox]
    if {[$inst getMaster] eq $tap_master && [$ibox yMin] == [$box yMin]
        && [$ibox xMin] >= [$box xMin] && [$ibox xMax] <= [$box xMax]} {
      set tapped 1
    }
  }
  if {$tapped} {
    continue
  }
  set sites [expr {[$row getSiteCount] - [$tap_master getWidth] / [$row getSpacing]}]
  set x [expr {[$box xMin] + ($sites / 2) * [$row getSpacing]}]
  set tap [odb::dbInst_create $block $tap_master "TAP_SEGMENT_$extra_taps"]
  $tap setOrient [$row getOrient]
  $tap setLocation $x [$box yMin]
  $tap setPlacementStatus FIRM
  incr extra_taps
}
puts "taps: $extra_taps added to segments that tapcell left bare"

# Supplies. VBIAS is a power net to global_connect, but in no voltage
# domain, so pdngen leaves it alone.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBIAS -pin_pattern {^VBIAS$} -power
global_connect

# PDN: Metal1 followpins and TopMetal1 straps at the kit's width, a
# VDD/VSS pair over each column and one over both macros. The kit's
# 75.6 um pitch would leave the cut rows without a strap. TopMetal2 joins
# the macros' pair to the others, because the rails under the macros'
# edges get no via (the macros obstruct Metal1 and Metal2).
# pdngen measures the offset to a strap's centre. The macros' own buses
# reach the grid through pads::draw_supplies below, not through a pdngen
# macro grid, whose stacks of a few dozen cuts are too small for a strike.
set strap_width 2.2
set column_width [expr {$column_sites * $site_width}]
set column_pitch [expr {($core_width - $column_width) / 2}]
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -pitch $column_pitch \
  -spacing [expr {$column_width - 2 * $strap_width}] -offset [expr {$strap_width / 2}]
add_pdn_stripe -grid core -layer TopMetal2 -width $strap_width -pitch [expr {$core_height / 2}] \
  -offset [expr {$core_height / 4}]
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
pdngen

# VBIAS grid, before placement so that the router sees it
vbias::draw

# Pad routes with their pins, the pads on the top edge over the ESD cell's
# pad bars and the receiver's inputs on the bottom edge, then the supplies
# of both macros onto the grid. All stay fixed through routing.
pads::draw_routes $block $esd {PADP RXP PADN RXN}
pads::draw_supplies $block $esd
pads::draw_supplies $block $clamp

# Clock pins on the right side, the recovered clock beside the lanes it
# feeds, so that it does not cross the macro inside the tree
proc pin_at {name layer x y} {
  place_pin -pin_name $name -layer $layer -location [list $x $y] -force_to_die_boundary
}
pin_at CLK_RX Metal3 $die_width [expr {$rows_y + $rows_height / 2}]
for {set lane 0} {$lane < 8} {incr lane} {
  pin_at "CLK\[$lane\]" Metal3 $die_width [expr {$rows_y + ($lane + 1.5) * $rows_height / 10}]
}

# Placement
global_placement -density 0.8
detailed_placement
check_placement -verbose

# Global route
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 30 -verbose

# Fillers, then every new rail pin onto its net
filler_placement {bu_fill4 bu_fill2 bu_fill1}
global_connect
check_placement -verbose

# VBIAS and pad checks, then pdngen's own view of the three nets; any of
# them stops the build before detailed routing
write_db $out/rx_input_filled.odb
exec openroad -python -exit block/vbias_check.py $out/rx_input_filled.odb >@ stdout 2>@ stderr
exec openroad -python -exit block/pad_check.py $out/rx_input_filled.odb >@ stdout 2>@ stderr
check_power_grid -net VDD
check_power_grid -net VSS
check_power_grid -net VBIAS

# Detailed route
detailed_route -output_drc $out/drt.rpt -or_seed 1 -droute_end_iter 64 -verbose 1

# Antennas, from the antenna data of the kit's tech LEF and our cell LEFs
check_antennas -report_file $out/antenna.rpt

# Row use and cell count by kind, fillers apart
set row_sites 0
foreach row [$block getRows] {
  incr row_sites [$row getSiteCount]
}
set used_sites 0
array set kinds {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isBlock]} {
    continue
  }
  set name [$master getName]
  if {![info exists kinds($name)]} {
    set kinds($name) 0
  }
  incr kinds($name)
  if {![string match bu_fill* $name]} {
    incr used_sites [expr {[$master getWidth] / [ord::microns_to_dbu $site_width]}]
  }
}
foreach name [lsort [array names kinds]] {
  puts "cells: $name $kinds($name)"
}
puts [format "rows: %d sites in %d segments, %d used without fillers (%.1f %%)" $row_sites \
  [llength [$block getRows]] $used_sites [expr {100.0 * $used_sites / $row_sites}]]
report_design_area
write_db $out/rx_input.odb
write_def $out/rx_input.def
exec openroad -python -exit block/vbias_check.py $out/rx_input.odb >@ stdout 2>@ stderr
exec openroad -python -exit block/pad_check.py $out/rx_input.odb >@ stdout 2>@ stderr
