* bu_esdin_diff with its ports in another order and a capacitor per pad
.SUBCKT bu_esdin_diff PADN VSS PADP VDD
C1 PADP VSS 70f
C2 PADN VSS 90f
.ENDS bu_esdin_diff
