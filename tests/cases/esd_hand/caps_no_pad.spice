* ext2spice form without the pad net
C0 VDD VSS 10.713f
