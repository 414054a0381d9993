* nmoscl_4 PCell against the line of section 4.7.10 with the model named nmoscl_4
.subckt nmoscl_4 VDD VSS
D1 VDD VSS nmoscl_4 m=1
.ends nmoscl_4
