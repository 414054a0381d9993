// Receiver input path: pad protection, recovered-clock buffers and spare gates
module rx_input (PADP, PADN, RXP, RXN, CLK_RX, CLK);
  inout PADP;
  inout PADN;
  inout RXP;
  inout RXN;
  input CLK_RX;
  output [7:0] CLK;

  wire ck_in, ck_n, ck_p0, ck_p1;
  wire spare0_hi, spare0_lo, spare1_hi, spare1_lo, spare2_hi, spare2_lo;
  wire spare3_hi, spare3_lo, spare4_hi, spare4_lo, spare5_hi, spare5_lo;

  // pads to the receiver's inputs, through the protection
  assign RXP = PADP;
  assign RXN = PADN;
  bu_esdin_diff u_esd (.PADP(PADP), .PADN(PADN));

  // rail clamp, on the supplies alone
  bu_clamp u_clamp ();

  // clock fan-out to the lanes; each bu_buf2 of the middle level drives
  // four lane buffers, the heaviest load of the tree
  bu_inv1 u_ck_in (.A(CLK_RX), .Y(ck_in));
  bu_inv1 u_ck_n (.A(ck_in), .Y(ck_n));
  bu_buf2 u_ck_p0 (.A(ck_n), .X(ck_p0));
  bu_buf2 u_ck_p1 (.A(ck_n), .X(ck_p1));
  bu_buf2 u_ck_out0 (.A(ck_p0), .X(CLK[0]));
  bu_buf2 u_ck_out1 (.A(ck_p0), .X(CLK[1]));
  bu_buf2 u_ck_out2 (.A(ck_p0), .X(CLK[2]));
  bu_buf2 u_ck_out3 (.A(ck_p0), .X(CLK[3]));
  bu_buf2 u_ck_out4 (.A(ck_p1), .X(CLK[4]));
  bu_buf2 u_ck_out5 (.A(ck_p1), .X(CLK[5]));
  bu_buf2 u_ck_out6 (.A(ck_p1), .X(CLK[6]));
  bu_buf2 u_ck_out7 (.A(ck_p1), .X(CLK[7]));

  // spare gates for metal fixes, inputs held by ties; six groups fill the
  // rows beside the macro
  bu_tiehi u_spare0_hi (.HI(spare0_hi));
  bu_tielo u_spare0_lo (.LO(spare0_lo));
  bu_inv1 u_spare0_inv0 (.A(spare0_lo), .Y());
  bu_inv1 u_spare0_inv1 (.A(spare0_hi), .Y());
  bu_buf2 u_spare0_buf0 (.A(spare0_lo), .X());
  bu_buf2 u_spare0_buf1 (.A(spare0_hi), .X());

  bu_tiehi u_spare1_hi (.HI(spare1_hi));
  bu_tielo u_spare1_lo (.LO(spare1_lo));
  bu_inv1 u_spare1_inv0 (.A(spare1_lo), .Y());
  bu_inv1 u_spare1_inv1 (.A(spare1_hi), .Y());
  bu_buf2 u_spare1_buf0 (.A(spare1_lo), .X());
  bu_buf2 u_spare1_buf1 (.A(spare1_hi), .X());

  bu_tiehi u_spare2_hi (.HI(spare2_hi));
  bu_tielo u_spare2_lo (.LO(spare2_lo));
  bu_inv1 u_spare2_inv0 (.A(spare2_lo), .Y());
  bu_inv1 u_spare2_inv1 (.A(spare2_hi), .Y());
  bu_buf2 u_spare2_buf0 (.A(spare2_lo), .X());
  bu_buf2 u_spare2_buf1 (.A(spare2_hi), .X());

  bu_tiehi u_spare3_hi (.HI(spare3_hi));
  bu_tielo u_spare3_lo (.LO(spare3_lo));
  bu_inv1 u_spare3_inv0 (.A(spare3_lo), .Y());
  bu_inv1 u_spare3_inv1 (.A(spare3_hi), .Y());
  bu_buf2 u_spare3_buf0 (.A(spare3_lo), .X());
  bu_buf2 u_spare3_buf1 (.A(spare3_hi), .X());

  bu_tiehi u_spare4_hi (.HI(spare4_hi));
  bu_tielo u_spare4_lo (.LO(spare4_lo));
  bu_inv1 u_spare4_inv0 (.A(spare4_lo), .Y());
  bu_inv1 u_spare4_inv1 (.A(spare4_hi), .Y());
  bu_buf2 u_spare4_buf0 (.A(spare4_lo), .X());
  bu_buf2 u_spare4_buf1 (.A(spare4_hi), .X());

  bu_tiehi u_spare5_hi (.HI(spare5_hi));
  bu_tielo u_spare5_lo (.LO(spare5_lo));
  bu_inv1 u_spare5_inv0 (.A(spare5_lo), .Y());
  bu_inv1 u_spare5_inv1 (.A(spare5_hi), .Y());
  bu_buf2 u_spare5_buf0 (.A(spare5_lo), .X());
  bu_buf2 u_spare5_buf1 (.A(spare5_hi), .X());
endmodule
