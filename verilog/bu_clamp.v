// bu_clamp: rail clamp from VDD to VSS, no logic
`timescale 1ns/10ps
`celldefine
module bu_clamp (
`ifdef USE_POWER_PINS
    VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif
endmodule
`endcelldefine
