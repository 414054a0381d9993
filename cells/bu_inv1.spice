* bu_inv1: spare inverter, Y = !A. Hand-written schematic.
* Bodies: PMOS on VDD, NMOS on VSS. VBIAS is a feed-through rail.
.subckt bu_inv1 A Y VBIAS VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends bu_inv1
