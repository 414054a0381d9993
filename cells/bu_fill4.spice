* bu_fill4: filler, 4 site(s); rails and VBIAS only, no device. Hand-written schematic.
.subckt bu_fill4 VBIAS VDD VSS
.ends bu_fill4
