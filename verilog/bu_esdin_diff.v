// bu_esdin_diff: input protection of a differential pad pair, no logic
`timescale 1ns/10ps
`celldefine
module bu_esdin_diff (PADP, PADN
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    inout PADP;
    inout PADN;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif
endmodule
`endcelldefine
