* ext2spice form, PAD as first and as second node
C0 PAD VDD 9.5f
C1 VSS PAD 1.25p
C2 VDD VSS 10f
C3 VDD PAD 0.5f
