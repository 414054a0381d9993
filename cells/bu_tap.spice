* bu_tap: well tap. An N+ tie joins the NWell to VDD, a P+ tie the substrate
* to VSS. Hand-written schematic; ntap1/ptap1 in the kit deck's form
* (TIE terminal first, then the well). A and P are those of each tie's
* Activ, 0.30 x 1.45 um: the kit's KLayout deck compares them.
* VBIAS is a feed-through rail.
.subckt bu_tap VBIAS VDD VSS
RN VDD nwell ntap1 A=0.435p P=3.5u
RP VSS sub ptap1 A=0.435p P=3.5u
.ends bu_tap
