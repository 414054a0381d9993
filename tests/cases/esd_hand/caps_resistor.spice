* ext2spice form with a line that is no capacitor
C0 PAD VDD 9.5f
R0 PAD VSS 12.5
