* bu_tap: well tap. An N+ tie joins the NWell to VDD, a P+ tie the substrate
* to VSS. Hand-written schematic; ntap1/ptap1 in the kit deck's form
* (TIE terminal first, then the well). VBIAS is a feed-through rail.
.subckt bu_tap VBIAS VDD VSS
RN VDD nwell ntap1
RP VSS sub ptap1
.ends bu_tap
