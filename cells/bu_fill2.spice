* bu_fill2: filler, 2 site(s); rails and VBIAS only, no device. Hand-written schematic.
.subckt bu_fill2 VBIAS VDD VSS
.ends bu_fill2
