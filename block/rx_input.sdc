# rx_input: the pad path into the receiver and the recovered clock through the lane buffers

# 5 GHz, the clock of a 10 Gb/s 1010 pattern (spec row cml_rate)
create_clock -name clk_rx -period 0.200 [get_ports CLK_RX]

# The receiver's output stage is not drawn yet; we take it to drive like a
# bu_buf2, and each lane's clock input to load like four bu_inv1 inputs.
set_driving_cell -lib_cell bu_buf2 -pin X [get_ports CLK_RX]
set_load [expr {4 * [get_property [lindex [get_lib_pins */bu_inv1/A] 0] capacitance]}] [get_ports {CLK[*]}]

# The pads: each is one side of the 100 ohm differential source of
# benches/esd_rx.sp, 50 ohm (Liberty resistance is in kohm). The receiver's
# input capacitance is not known until bu_cmlbuf is drawn, so RXP and RXN
# carry no load of their own, and the pad path's delay is what the ESD cell
# and the wiring add.
set_drive 0.05 [get_ports {PADP PADN}]
set_input_delay 0 -clock clk_rx [get_ports {PADP PADN}]
set_output_delay 0 -clock clk_rx [get_ports {RXP RXN}]

# The ESD cell may add at most 5 ps to the receiver's first stage (limit row
# esd_delay_add). We give the whole pad path that budget, which is stricter,
# since it holds the wiring's share too. The hold check asks only that the
# delay is not negative.
set_max_delay 0.005 -from [get_ports {PADP PADN}] -to [get_ports {RXP RXN}]
set_min_delay 0 -from [get_ports {PADP PADN}] -to [get_ports {RXP RXN}]

# The lanes: CLK_RX to each CLK[i] through the fan-out tree. We give a lane
# two clock periods from CLK_RX (lane_latency in signoff/bulkrow.toml holds
# the same 400 ps). Its skew and duty-cycle distortion are figures of our own,
# by block/lanes.py, with limits in signoff/bulkrow.toml. Nothing bounds a
# lane from below, so the lanes have no hold check.
set_max_delay 0.400 -from [get_ports CLK_RX] -to [get_ports {CLK[*]}]
