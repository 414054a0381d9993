* bu_inv1 with a port that the cell does not have
.subckt bu_inv1 A B Y VBIAS VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends bu_inv1
