// ESD macro and clamp, for the pad check cases
module pad_case (PADP, PADN, RXP, RXN);
  inout PADP;
  inout PADN;
  inout RXP;
  inout RXN;
  assign RXP = PADP;
  assign RXN = PADN;
  bu_esdin_diff u_esd (.PADP(PADP), .PADN(PADN));
  bu_clamp u_clamp ();
endmodule
