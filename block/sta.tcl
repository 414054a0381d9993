# Timing of the routed rx_input: one extraction, then block/sta_corner.tcl at every Liberty corner, run from the project root
source block/pad_routes.tcl
set kit $::env(PDK_ROOT)/ihp-sg13g2
set out build/block
# STA_LIBERTY lists the Liberty files, one corner each; by default those in lib/
if {[info exists ::env(STA_LIBERTY)]} {
  set libraries $::env(STA_LIBERTY)
} else {
  set libraries [lsort [glob -nocomplain lib/bulkrow_*.lib]]
}
if {[llength $libraries] == 0} {
  error "sta: no Liberty (STA_LIBERTY is empty and lib/ holds no bulkrow_*.lib)"
}
foreach library $libraries {
  if {![file isfile $library] || ![regexp {^bulkrow_.+\.lib$} [file tail $library]]} {
    error "sta: $library is no Liberty file bulkrow_CORNER.lib"
  }
}

# Parasitics from the kit's OpenRCX rules. Those rules give resistance per
# length at one width per layer, which would give the 4 um pad routes the
# resistance of a 0.2 um wire, so -lef_res takes the tech LEF's sheet
# resistance, which follows the width.
read_db $out/rx_input.odb
pads::as_regular_wiring [ord::get_db_block] {PADP PADN}
extract_parasitics -ext_model_file $kit/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules -lef_res
write_spef $out/rx_input.spef

# One session per corner: with several corners in one session, OpenSTA took
# every pin capacitance from the first library that it read.
foreach library $libraries {
  set ::env(STA_CORNER) [regsub {^bulkrow_(.*)\.lib$} [file tail $library] {\1}]
  set ::env(STA_LIBERTY) $library
  exec openroad -no_init -exit block/sta_corner.tcl >@ stdout 2>@ stderr
}
