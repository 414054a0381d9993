* bu_fill1: filler, 1 site(s); rails and VBIAS only, no device. Hand-written schematic.
.subckt bu_fill1 VBIAS VDD VSS
.ends bu_fill1
