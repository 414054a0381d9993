* nmoscl_4 PCell against the netlist line of section 4.7.10 as printed (names nmoscl_2)
.subckt nmoscl_4 VDD VSS
D1 VDD VSS nmoscl_2 m=1
.ends nmoscl_4
