* bu_tielo: logic-0 tie. The PMOS gate takes LO, the NMOS gate the PMOS drain Y.
* Hand-written schematic. Bodies: PMOS on VDD, NMOS on VSS. VBIAS is a feed-through rail.
.subckt bu_tielo LO VBIAS VDD VSS
XMN LO Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends bu_tielo
