# VBIAS grid cases: TopMetal1 straps only over the macro (GRID_CASE=added), or none (no_straps)
source block/vbias_grid.tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/bulkrow_site.lef
foreach lef [lsort [glob lef/bu_*.lef]] {
  read_lef $lef
}
read_verilog tests/cases/block/grid_case.v
link_design grid_case
set block [ord::get_db_block]

# The macro in rows 1 to 10 of 12, 16 sites from the left edge and 26 from the right
initialize_floorplan -site bu_site -die_area {0 0 67.20 58.80} -core_area {0.96 4.20 66.24 54.60}
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
set esd [$block findInst u_esd]
$esd setLocation [ord::microns_to_dbu 8.64] [ord::microns_to_dbu 8.40]
$esd setPlacementStatus FIRM
tapcell -distance 14.4 -tapcell_master bu_tap -endcap_master bu_fill1 -halo_width_x 0.48 -halo_width_y 0

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBIAS -pin_pattern {^VBIAS$} -power
global_connect

# One VDD/VSS pair of TopMetal1 straps, both over the macro, drawn as
# pdngen would leave them
if {$::env(GRID_CASE) eq "added"} {
  set top [[[ord::get_db] getTech] findLayer TopMetal1]
  foreach name {VDD VSS} x {20.0 40.0} {
    set net [$block findNet $name]
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire $top [ord::microns_to_dbu $x] [ord::microns_to_dbu 4.2] \
      [ord::microns_to_dbu [expr {$x + 2.2}]] [ord::microns_to_dbu 54.6] STRIPE
  }
}

vbias::draw
filler_placement {bu_fill4 bu_fill2 bu_fill1}
global_connect
write_db $::env(GRID_OUT)
