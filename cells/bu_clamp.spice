* bu_clamp: rail clamp, one nmoscl_2 (grounded-gate NMOS, 12 fingers) from VDD to VSS
.subckt bu_clamp VDD VSS
D1 VDD VSS nmoscl_2 m=1
.ends bu_clamp
