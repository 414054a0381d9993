// bu_tiehi: tie to logic 1
`timescale 1ns/10ps
`celldefine
module bu_tiehi (HI
`ifdef USE_POWER_PINS
    , VBIAS, VDD, VSS
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VBIAS;
    inout VDD;
    inout VSS;
`endif

    buf (HI, 1'b1);
endmodule
`endcelldefine
