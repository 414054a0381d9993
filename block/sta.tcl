# Timing of the routed rx_input at every Liberty corner in lib/, run from the project root
set kit $::env(PDK_ROOT)/ihp-sg13g2
set out build/block
set libraries [lsort [glob -nocomplain lib/bulkrow_*.lib]]
if {[llength $libraries] == 0} {
  error "sta: no Liberty in lib/ (lib/bulkrow_*.lib)"
}
set corners {}
foreach library $libraries {
  lappend corners [regsub {^bulkrow_(.*)\.lib$} [file tail $library] {\1}]
}
define_corners {*}$corners
foreach corner $corners library $libraries {
  read_liberty -corner $corner $library
}
read_db $out/rx_input.odb
read_sdc block/rx_input.sdc
set_propagated_clock [all_clocks]

# Parasitics from the kit's OpenRCX rules
extract_parasitics -ext_model_file $kit/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
write_spef $out/rx_input.spef
read_spef $out/rx_input.spef

# An output delay of 0 only makes OpenSTA report each lane's arrival as a
# path; the slack against one period means nothing and is not judged.
set_output_delay 0 -clock clk_rx [get_ports {CLK[*]}]
foreach corner $corners {
  report_checks -corner $corner -path_delay min_max -group_path_count 100 \
    -endpoint_path_count 2 -format json > $out/sta_$corner.json
  puts "sta: $corner written to $out/sta_$corner.json"
}
report_check_types -max_slew -max_capacitance -violators > $out/sta_electrical.txt
puts "sta: slew and capacitance violators written to $out/sta_electrical.txt"
