// bu_inv1: spare inverter
`timescale 1ns/10ps
`celldefine
module bu_inv1 (A, Y
`ifdef USE_POWER_PINS
    , VBIAS, VDD, VSS
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VBIAS;
    inout VDD;
    inout VSS;
`endif

    not (Y, A);

    // Timing at the typical corner, 0.33 ns input slew and 65 fF load
    specify
        (A => Y) = (0.331, 0.300);
    endspecify
endmodule
`endcelldefine
