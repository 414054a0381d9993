// bu_tielo: tie to logic 0
`timescale 1ns/10ps
`celldefine
module bu_tielo (LO
`ifdef USE_POWER_PINS
    , VBIAS, VDD, VSS
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VBIAS;
    inout VDD;
    inout VSS;
`endif

    buf (LO, 1'b0);
endmodule
`endcelldefine
