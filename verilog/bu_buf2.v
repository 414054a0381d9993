// bu_buf2: spare buffer
`timescale 1ns/10ps
`celldefine
module bu_buf2 (A, X
`ifdef USE_POWER_PINS
    , VBIAS, VDD, VSS
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VBIAS;
    inout VDD;
    inout VSS;
`endif

    buf (X, A);

    // Timing at the typical corner, 0.33 ns input slew and 65 fF load
    specify
        (A => X) = (0.321, 0.293);
    endspecify
endmodule
`endcelldefine
