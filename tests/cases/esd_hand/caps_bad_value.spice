* ext2spice form with a garbled value
C0 PAD VDD 9.5f
C1 PAD VSS 4.5x
