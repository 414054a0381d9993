# Timing of the routed rx_input at the Liberty corner STA_CORNER (library STA_LIBERTY), on the parasitics of block/sta.tcl
set corner $::env(STA_CORNER)
set out build/block
define_corners $corner
read_liberty -corner $corner $::env(STA_LIBERTY)
read_db $out/rx_input.odb
read_sdc block/rx_input.sdc
set_propagated_clock [all_clocks]
read_spef $out/rx_input.spef

# Pad paths, each edge in a file of its own, since the JSON names no edge
foreach {check delay} {setup max hold min} {
  foreach edge {rise fall} {
    report_checks -path_delay $delay -${edge}_from [get_ports {PADP PADN}] -group_path_count 5 -fields {cap slew} \
      -format json > $out/sta_${check}_${edge}_$corner.json
  }
}

# Lanes: every lane and output edge in one file for the hand sum, and one
# file per output edge for block/lanes.py
set lanes [get_ports {CLK[*]}]
report_checks -path_delay max -to $lanes -group_path_count 100 -endpoint_path_count 2 -fields {cap slew} \
  -format json > $out/sta_lanes_$corner.json
foreach edge {rise fall} {
  report_checks -path_delay max -${edge}_to $lanes -group_path_count 100 -endpoint_path_count 1 \
    -format json > $out/lanes_${edge}_$corner.json
}

report_check_types -max_slew -max_capacitance -violators > $out/sta_electrical_$corner.txt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta: $corner written to $out"
