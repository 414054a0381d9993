# rx_input: the recovered clock through the lane buffers

# 5 GHz, the clock of a 10 Gb/s 1010 pattern (spec row cml_rate)
create_clock -name clk_rx -period 0.200 [get_ports CLK_RX]

# The receiver's output stage is not drawn yet; we take it to drive like a
# bu_buf2, and each lane's clock input to load like four bu_inv1 inputs.
set_driving_cell -lib_cell bu_buf2 -pin X [get_ports CLK_RX]
set_load [expr {4 * [get_property [lindex [get_lib_pins */bu_inv1/A] 0] capacitance]}] [get_ports {CLK[*]}]
