* bu_buf2: spare buffer, X = A. Stage 1 one finger, stage 2 two fingers.
* Hand-written schematic. Bodies: PMOS on VDD, NMOS on VSS. VBIAS is a feed-through rail.
.subckt bu_buf2 A X VBIAS VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
XMP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
.ends bu_buf2
