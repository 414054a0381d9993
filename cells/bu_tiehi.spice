* bu_tiehi: logic-1 tie. The NMOS gate takes HI, the PMOS gate the NMOS drain X.
* Hand-written schematic. Bodies: PMOS on VDD, NMOS on VSS. VBIAS is a feed-through rail.
.subckt bu_tiehi HI VBIAS VDD VSS
XMN X HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP HI X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends bu_tiehi
