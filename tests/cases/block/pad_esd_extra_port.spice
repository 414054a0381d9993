* bu_esdin_diff with a port too many
.SUBCKT bu_esdin_diff PADP PADN VDD VSS VBIAS
C1 PADP VSS 70f
C2 PADN VSS 90f
.ENDS bu_esdin_diff
