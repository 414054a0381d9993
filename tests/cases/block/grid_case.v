// ESD macro alone, for the VBIAS grid cases
module grid_case (PADP, PADN);
  inout PADP;
  inout PADN;
  bu_esdin_diff u_esd (.PADP(PADP), .PADN(PADN));
endmodule
