// bu_fill1: filler, rails only
`timescale 1ns/10ps
`celldefine
module bu_fill1 (
`ifdef USE_POWER_PINS
    VBIAS, VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VBIAS;
    inout VDD;
    inout VSS;
`endif
endmodule
`endcelldefine
